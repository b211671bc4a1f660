# fb_divider, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fb_divider
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fb_divider 0 0 ;
  SIZE 28.940 BY 32.030 ;
  PIN VFB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.770 28.540 7.520 29.040 ;
    END
  END VFB
  PIN FB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.430 28.540 24.170 29.040 ;
    END
  END FB
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.760 30.340 17.510 30.840 ;
    END
  END VSS
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 28.760 0.590 ;
      LAYER met1 ;
        RECT 0.180 31.440 28.760 31.850 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 31.440 ;
      LAYER met1 ;
        RECT 28.350 0.590 28.760 31.440 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.390 3.160 4.240 5.320 ;
      RECT 4.720 3.160 7.570 5.320 ;
      RECT 8.050 3.160 10.900 5.320 ;
      RECT 11.380 3.160 14.230 5.320 ;
      RECT 14.710 3.160 17.560 5.320 ;
      RECT 18.040 3.160 20.890 5.320 ;
      RECT 21.370 3.160 24.220 5.320 ;
      RECT 24.700 3.160 27.550 5.320 ;
      RECT 1.390 25.810 4.240 27.970 ;
      RECT 4.720 25.810 7.570 27.970 ;
      RECT 8.050 25.810 10.900 27.970 ;
      RECT 11.380 25.810 14.230 27.970 ;
      RECT 14.710 25.810 17.560 27.970 ;
      RECT 18.040 25.810 20.890 27.970 ;
      RECT 21.370 25.810 24.220 27.970 ;
      RECT 24.700 25.810 27.550 27.970 ;
      RECT 0.180 0.180 28.760 0.590 ;
      RECT 0.180 0.590 0.590 31.440 ;
      RECT 28.350 0.590 28.760 31.440 ;
      RECT 0.180 31.440 28.760 31.850 ;
    LAYER met1 ;
      RECT 4.770 2.090 7.520 5.290 ;
      RECT 8.100 2.090 10.850 5.290 ;
      RECT 11.430 1.190 14.180 5.290 ;
      RECT 14.760 1.190 17.510 5.290 ;
      RECT 18.090 2.090 20.840 5.290 ;
      RECT 21.420 2.090 24.170 5.290 ;
      RECT 1.440 3.190 4.190 27.940 ;
      RECT 24.750 3.190 27.500 27.940 ;
      RECT 4.770 25.840 7.520 29.040 ;
      RECT 11.430 25.840 14.180 29.040 ;
      RECT 21.420 25.840 24.170 29.040 ;
      RECT 8.100 25.840 10.850 29.940 ;
      RECT 18.090 25.840 20.840 29.940 ;
      RECT 14.760 25.840 17.510 30.840 ;
    LAYER met2 ;
      RECT 11.430 1.190 17.510 1.690 ;
      RECT 4.770 2.090 10.850 2.590 ;
      RECT 18.090 2.090 24.170 2.590 ;
      RECT 8.100 29.440 20.840 29.940 ;
  END
END fb_divider

END LIBRARY
