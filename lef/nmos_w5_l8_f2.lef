# nmos_w5_l8_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w5_l8_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w5_l8_f2 0 0 ;
  SIZE 43.550 BY 9.520 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 3.990 42.360 4.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.375 1.190 26.175 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 2.490 42.360 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 43.370 0.590 ;
      LAYER met1 ;
        RECT 0.180 8.930 43.370 9.340 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 8.930 ;
      LAYER met1 ;
        RECT 42.960 0.590 43.370 8.930 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 17.545 1.760 26.005 2.090 ;
      RECT 5.110 1.760 9.425 2.090 ;
      RECT 5.110 2.090 5.280 7.410 ;
      RECT 13.400 2.370 13.570 7.410 ;
      RECT 21.690 2.370 21.860 7.410 ;
      RECT 29.980 2.370 30.150 7.410 ;
      RECT 34.125 1.760 38.440 2.090 ;
      RECT 38.270 2.090 38.440 7.410 ;
      RECT 0.180 0.180 43.370 0.590 ;
      RECT 0.180 0.590 0.590 7.790 ;
      RECT 42.960 0.590 43.370 7.790 ;
      RECT 0.180 7.790 43.370 8.200 ;
      RECT 0.180 8.200 0.590 8.930 ;
      RECT 42.960 8.200 43.370 8.930 ;
      RECT 0.180 8.930 43.370 9.340 ;
    LAYER met1 ;
      RECT 17.375 1.190 26.175 2.090 ;
      RECT 1.190 2.390 9.200 7.390 ;
      RECT 9.480 2.390 17.490 7.390 ;
      RECT 17.770 2.390 25.780 7.390 ;
      RECT 26.060 2.390 34.070 7.390 ;
      RECT 34.350 2.390 42.360 7.390 ;
    LAYER met2 ;
      RECT 17.375 1.190 26.175 2.090 ;
      RECT 1.190 2.390 9.200 7.390 ;
      RECT 9.480 2.390 17.490 7.390 ;
      RECT 17.770 2.390 25.780 7.390 ;
      RECT 26.060 2.390 34.070 7.390 ;
      RECT 34.350 2.390 42.360 7.390 ;
    LAYER met3 ;
      RECT 1.190 2.490 42.360 3.490 ;
      RECT 1.190 3.990 42.360 4.990 ;
  END
END nmos_w5_l8_f2

END LIBRARY
