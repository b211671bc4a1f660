# nmos_w5_l0p5_f7, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w5_l0p5_f7
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w5_l0p5_f7 0 0 ;
  SIZE 10.150 BY 9.520 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 3.990 8.885 4.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.450 1.190 7.700 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 2.490 8.885 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 9.970 0.590 ;
      LAYER met1 ;
        RECT 0.180 8.930 9.970 9.340 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 8.930 ;
      LAYER met1 ;
        RECT 9.560 0.590 9.970 8.930 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.620 1.760 7.530 2.090 ;
      RECT 1.435 1.760 2.000 2.090 ;
      RECT 1.435 2.090 1.605 7.410 ;
      RECT 2.225 2.370 2.395 7.410 ;
      RECT 3.015 2.370 3.185 7.410 ;
      RECT 3.805 2.370 3.975 7.410 ;
      RECT 4.595 2.370 4.765 7.410 ;
      RECT 5.385 2.370 5.555 7.410 ;
      RECT 6.175 2.370 6.345 7.410 ;
      RECT 6.965 2.370 7.135 7.410 ;
      RECT 7.755 2.370 7.925 7.410 ;
      RECT 8.150 1.760 8.715 2.090 ;
      RECT 8.545 2.090 8.715 7.410 ;
      RECT 0.180 0.180 9.970 0.590 ;
      RECT 0.180 0.590 0.590 7.790 ;
      RECT 9.560 0.590 9.970 7.790 ;
      RECT 0.180 7.790 9.970 8.200 ;
      RECT 0.180 8.200 0.590 8.930 ;
      RECT 9.560 8.200 9.970 8.930 ;
      RECT 0.180 8.930 9.970 9.340 ;
    LAYER met1 ;
      RECT 2.450 1.190 7.700 2.090 ;
      RECT 1.265 2.390 1.775 7.390 ;
      RECT 2.055 2.390 2.565 7.390 ;
      RECT 2.845 2.390 3.355 7.390 ;
      RECT 3.635 2.390 4.145 7.390 ;
      RECT 4.425 2.390 4.935 7.390 ;
      RECT 5.215 2.390 5.725 7.390 ;
      RECT 6.005 2.390 6.515 7.390 ;
      RECT 6.795 2.390 7.305 7.390 ;
      RECT 7.585 2.390 8.095 7.390 ;
      RECT 8.375 2.390 8.885 7.390 ;
    LAYER met2 ;
      RECT 2.450 1.190 7.700 2.090 ;
      RECT 1.265 2.390 1.775 7.390 ;
      RECT 2.055 2.390 2.565 7.390 ;
      RECT 2.845 2.390 3.355 7.390 ;
      RECT 3.635 2.390 4.145 7.390 ;
      RECT 4.425 2.390 4.935 7.390 ;
      RECT 5.215 2.390 5.725 7.390 ;
      RECT 6.005 2.390 6.515 7.390 ;
      RECT 6.795 2.390 7.305 7.390 ;
      RECT 7.585 2.390 8.095 7.390 ;
      RECT 8.375 2.390 8.885 7.390 ;
    LAYER met3 ;
      RECT 1.265 2.490 8.885 3.490 ;
      RECT 1.265 3.990 8.885 4.990 ;
  END
END nmos_w5_l0p5_f7

END LIBRARY
