# npair_w0p42_l0p5_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO npair_w0p42_l0p5_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN npair_w0p42_l0p5_f2 0 0 ;
  SIZE 11.950 BY 13.580 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 8.260 2.690 9.260 10.890 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.760 1.190 10.760 12.390 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.190 6.090 2.190 6.490 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.190 7.090 2.190 7.490 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 6.760 4.190 7.760 9.390 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 11.770 0.590 ;
      LAYER met1 ;
        RECT 0.180 12.990 11.770 13.400 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 12.990 ;
      LAYER met1 ;
        RECT 11.360 0.590 11.770 12.990 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 3.650 4.850 3.820 5.310 ;
      RECT 4.440 4.850 4.610 5.310 ;
      RECT 5.230 4.850 5.400 5.310 ;
      RECT 2.860 4.850 3.030 5.590 ;
      RECT 2.860 5.590 3.425 5.920 ;
      RECT 3.965 5.590 4.295 5.920 ;
      RECT 4.755 5.590 5.085 5.920 ;
      RECT 6.020 4.850 6.190 5.590 ;
      RECT 5.625 5.590 6.190 5.920 ;
      RECT 3.965 7.660 4.295 7.990 ;
      RECT 4.755 7.660 5.085 7.990 ;
      RECT 2.860 7.660 3.425 7.990 ;
      RECT 2.860 7.990 3.030 8.730 ;
      RECT 3.650 8.270 3.820 8.730 ;
      RECT 4.440 8.270 4.610 8.730 ;
      RECT 5.230 8.270 5.400 8.730 ;
      RECT 5.625 7.660 6.190 7.990 ;
      RECT 6.020 7.990 6.190 8.730 ;
      RECT 0.180 0.180 11.770 0.590 ;
      RECT 0.180 0.590 0.590 4.060 ;
      RECT 11.360 0.590 11.770 4.060 ;
      RECT 0.180 4.060 11.770 4.470 ;
      RECT 0.180 4.470 0.590 6.585 ;
      RECT 11.360 4.470 11.770 6.585 ;
      RECT 0.180 6.585 11.770 6.995 ;
      RECT 0.180 6.995 0.590 9.110 ;
      RECT 11.360 6.995 11.770 9.110 ;
      RECT 0.180 9.110 11.770 9.520 ;
      RECT 0.180 9.520 0.590 12.990 ;
      RECT 11.360 9.520 11.770 12.990 ;
      RECT 0.180 12.990 11.770 13.400 ;
    LAYER met1 ;
      RECT 2.690 4.190 3.200 5.290 ;
      RECT 3.480 2.690 3.990 5.290 ;
      RECT 4.270 4.190 4.780 5.290 ;
      RECT 5.060 1.190 5.570 5.290 ;
      RECT 5.850 4.190 6.360 5.290 ;
      RECT 4.755 5.590 5.085 5.920 ;
      RECT 3.965 7.660 4.295 7.990 ;
      RECT 3.965 5.590 4.295 5.920 ;
      RECT 3.985 5.920 4.275 6.090 ;
      RECT 2.190 6.090 6.360 6.490 ;
      RECT 4.775 6.490 5.065 7.660 ;
      RECT 4.755 7.660 5.085 7.990 ;
      RECT 2.690 8.290 3.200 9.390 ;
      RECT 4.270 8.290 4.780 9.390 ;
      RECT 5.850 8.290 6.360 9.390 ;
      RECT 5.060 8.290 5.570 10.890 ;
      RECT 3.480 8.290 3.990 12.390 ;
    LAYER met2 ;
      RECT 2.690 4.190 3.200 5.290 ;
      RECT 3.480 2.690 3.990 5.290 ;
      RECT 4.270 4.190 4.780 5.290 ;
      RECT 5.060 1.190 5.570 5.290 ;
      RECT 5.850 4.190 6.360 5.290 ;
      RECT 4.755 5.590 5.085 5.920 ;
      RECT 4.775 5.920 5.065 7.090 ;
      RECT 2.190 7.090 6.360 7.490 ;
      RECT 3.985 7.490 4.275 7.660 ;
      RECT 3.965 7.660 4.295 7.990 ;
      RECT 2.690 8.290 3.200 9.390 ;
      RECT 4.270 8.290 4.780 9.390 ;
      RECT 5.850 8.290 6.360 9.390 ;
      RECT 5.060 8.290 5.570 10.890 ;
      RECT 3.480 8.290 3.990 12.390 ;
    LAYER met3 ;
      RECT 2.690 1.190 10.760 2.190 ;
      RECT 2.690 2.690 10.760 3.690 ;
      RECT 2.690 4.190 10.760 5.190 ;
      RECT 2.690 8.390 10.760 9.390 ;
      RECT 2.690 9.890 10.760 10.890 ;
      RECT 2.690 11.390 10.760 12.390 ;
  END
END npair_w0p42_l0p5_f2

END LIBRARY
