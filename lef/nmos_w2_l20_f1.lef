# nmos_w2_l20_f1, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w2_l20_f1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w2_l20_f1 0 0 ;
  SIZE 83.260 BY 6.520 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 3.990 82.070 4.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 41.375 1.190 41.885 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 2.490 82.070 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 83.080 0.590 ;
      LAYER met1 ;
        RECT 0.180 5.930 83.080 6.340 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 5.930 ;
      LAYER met1 ;
        RECT 82.670 0.590 83.080 5.930 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 41.545 1.760 41.715 2.090 ;
      RECT 11.110 1.760 21.425 2.090 ;
      RECT 11.110 2.090 11.280 4.410 ;
      RECT 31.400 2.370 31.570 4.410 ;
      RECT 51.690 2.370 51.860 4.410 ;
      RECT 61.835 1.760 72.150 2.090 ;
      RECT 71.980 2.090 72.150 4.410 ;
      RECT 0.180 0.180 83.080 0.590 ;
      RECT 0.180 0.590 0.590 4.790 ;
      RECT 82.670 0.590 83.080 4.790 ;
      RECT 0.180 4.790 83.080 5.200 ;
      RECT 0.180 5.200 0.590 5.930 ;
      RECT 82.670 5.200 83.080 5.930 ;
      RECT 0.180 5.930 83.080 6.340 ;
    LAYER met1 ;
      RECT 41.375 1.190 41.885 2.090 ;
      RECT 1.190 2.390 21.200 4.390 ;
      RECT 41.770 2.390 61.780 4.390 ;
      RECT 62.060 2.390 82.070 4.390 ;
      RECT 21.480 2.390 41.490 4.990 ;
    LAYER met2 ;
      RECT 41.375 1.190 41.885 2.090 ;
      RECT 1.190 2.390 21.200 4.390 ;
      RECT 41.770 2.390 61.780 4.390 ;
      RECT 62.060 2.390 82.070 4.390 ;
      RECT 21.480 2.390 41.490 4.990 ;
    LAYER met3 ;
      RECT 1.190 2.490 82.070 3.490 ;
      RECT 1.190 3.990 82.070 4.990 ;
  END
END nmos_w2_l20_f1

END LIBRARY
