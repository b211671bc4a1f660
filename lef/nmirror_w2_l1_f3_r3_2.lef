# nmirror_w2_l1_f3_r3_2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmirror_w2_l1_f3_r3_2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmirror_w2_l1_f3_r3_2 0 0 ;
  SIZE 15.000 BY 7.680 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 5.490 13.810 6.490 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 3.990 13.810 4.990 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.375 1.190 11.625 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 2.490 13.810 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 14.820 0.590 ;
      LAYER met1 ;
        RECT 0.180 7.090 14.820 7.500 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 7.090 ;
      LAYER met1 ;
        RECT 14.410 0.590 14.820 7.090 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 3.545 1.760 11.455 2.090 ;
      RECT 1.610 1.760 2.425 2.090 ;
      RECT 1.610 2.090 1.780 4.410 ;
      RECT 2.900 2.370 3.070 4.410 ;
      RECT 4.190 2.370 4.360 4.410 ;
      RECT 5.480 2.370 5.650 4.410 ;
      RECT 6.770 2.370 6.940 4.410 ;
      RECT 8.060 2.370 8.230 4.410 ;
      RECT 9.350 2.370 9.520 4.410 ;
      RECT 10.640 2.370 10.810 4.410 ;
      RECT 11.930 2.370 12.100 4.410 ;
      RECT 12.575 1.760 13.390 2.090 ;
      RECT 13.220 2.090 13.390 4.410 ;
      RECT 0.180 0.180 14.820 0.590 ;
      RECT 0.180 0.590 0.590 4.790 ;
      RECT 14.410 0.590 14.820 4.790 ;
      RECT 0.180 4.790 14.820 5.200 ;
      RECT 0.180 5.200 0.590 7.090 ;
      RECT 14.410 5.200 14.820 7.090 ;
      RECT 0.180 7.090 14.820 7.500 ;
    LAYER met1 ;
      RECT 3.375 1.190 11.625 2.090 ;
      RECT 1.190 2.390 2.200 4.390 ;
      RECT 3.770 2.390 4.780 4.390 ;
      RECT 7.640 2.390 8.650 4.390 ;
      RECT 11.510 2.390 12.520 4.390 ;
      RECT 12.800 2.390 13.810 4.390 ;
      RECT 5.060 2.390 6.070 4.990 ;
      RECT 8.930 2.390 9.940 4.990 ;
      RECT 2.480 2.390 3.490 6.490 ;
      RECT 6.350 2.390 7.360 6.490 ;
      RECT 10.220 2.390 11.230 6.490 ;
    LAYER met2 ;
      RECT 3.375 1.190 11.625 2.090 ;
      RECT 1.190 2.390 2.200 4.390 ;
      RECT 3.770 2.390 4.780 4.390 ;
      RECT 7.640 2.390 8.650 4.390 ;
      RECT 11.510 2.390 12.520 4.390 ;
      RECT 12.800 2.390 13.810 4.390 ;
      RECT 5.060 2.390 6.070 4.990 ;
      RECT 8.930 2.390 9.940 4.990 ;
      RECT 2.480 2.390 3.490 6.490 ;
      RECT 6.350 2.390 7.360 6.490 ;
      RECT 10.220 2.390 11.230 6.490 ;
    LAYER met3 ;
      RECT 1.190 2.490 13.810 3.490 ;
      RECT 1.190 3.990 13.810 4.990 ;
      RECT 1.190 5.490 13.810 6.490 ;
  END
END nmirror_w2_l1_f3_r3_2

END LIBRARY
