# res_w0p69_l3_babaabbab_parallel, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_w0p69_l3_babaabbab_parallel
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_w0p69_l3_babaabbab_parallel 0 0 ;
  SIZE 16.070 BY 13.480 ;
  PIN X
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.780 11.790 11.390 12.290 ;
    END
  END X
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.780 1.190 14.880 1.690 ;
      LAYER met2 ;
        RECT 2.610 10.890 14.880 11.390 ;
    END
  END M
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.610 2.090 12.560 2.590 ;
    END
  END Y
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 15.890 0.590 ;
      LAYER met1 ;
        RECT 0.180 12.890 15.890 13.300 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 12.890 ;
      LAYER met1 ;
        RECT 15.480 0.590 15.890 12.890 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.390 3.160 2.080 5.320 ;
      RECT 2.560 3.160 3.250 5.320 ;
      RECT 3.730 3.160 4.420 5.320 ;
      RECT 4.900 3.160 5.590 5.320 ;
      RECT 6.070 3.160 6.760 5.320 ;
      RECT 7.240 3.160 7.930 5.320 ;
      RECT 8.410 3.160 9.100 5.320 ;
      RECT 9.580 3.160 10.270 5.320 ;
      RECT 10.750 3.160 11.440 5.320 ;
      RECT 11.920 3.160 12.610 5.320 ;
      RECT 13.090 3.160 13.780 5.320 ;
      RECT 1.390 8.160 2.080 10.320 ;
      RECT 2.560 8.160 3.250 10.320 ;
      RECT 3.730 8.160 4.420 10.320 ;
      RECT 4.900 8.160 5.590 10.320 ;
      RECT 6.070 8.160 6.760 10.320 ;
      RECT 7.240 8.160 7.930 10.320 ;
      RECT 8.410 8.160 9.100 10.320 ;
      RECT 9.580 8.160 10.270 10.320 ;
      RECT 10.750 8.160 11.440 10.320 ;
      RECT 11.920 8.160 12.610 10.320 ;
      RECT 13.090 8.160 13.780 10.320 ;
      RECT 0.180 0.180 15.890 0.590 ;
      RECT 0.180 0.590 0.590 12.890 ;
      RECT 15.480 0.590 15.890 12.890 ;
      RECT 0.180 12.890 15.890 13.300 ;
    LAYER met1 ;
      RECT 2.610 2.090 3.200 5.290 ;
      RECT 3.780 1.190 4.370 5.290 ;
      RECT 4.950 2.090 5.540 5.290 ;
      RECT 6.120 1.190 6.710 5.290 ;
      RECT 7.290 1.190 7.880 5.290 ;
      RECT 8.460 2.090 9.050 5.290 ;
      RECT 9.630 2.090 10.220 5.290 ;
      RECT 10.800 1.190 11.390 5.290 ;
      RECT 11.970 2.090 12.560 5.290 ;
      RECT 1.440 3.190 2.030 10.290 ;
      RECT 13.140 3.190 13.730 10.290 ;
      RECT 2.610 8.190 3.200 11.390 ;
      RECT 4.950 8.190 5.540 11.390 ;
      RECT 8.460 8.190 9.050 11.390 ;
      RECT 9.630 8.190 10.220 11.390 ;
      RECT 11.970 8.190 12.560 11.390 ;
      RECT 3.780 8.190 4.370 12.290 ;
      RECT 6.120 8.190 6.710 12.290 ;
      RECT 7.290 8.190 7.880 12.290 ;
      RECT 10.800 8.190 11.390 12.290 ;
    LAYER met3 ;
      RECT 14.380 1.190 14.880 11.390 ;
  END
END res_w0p69_l3_babaabbab_parallel

END LIBRARY
