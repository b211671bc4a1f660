# nmos_w5_l0p5_f1, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w5_l0p5_f1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w5_l0p5_f1 0 0 ;
  SIZE 5.410 BY 9.520 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 3.990 4.145 4.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.450 1.190 2.960 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 2.490 4.145 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 5.230 0.590 ;
      LAYER met1 ;
        RECT 0.180 8.930 5.230 9.340 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 8.930 ;
      LAYER met1 ;
        RECT 4.820 0.590 5.230 8.930 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.620 1.760 2.790 2.090 ;
      RECT 1.435 1.760 2.000 2.090 ;
      RECT 1.435 2.090 1.605 7.410 ;
      RECT 2.225 2.370 2.395 7.410 ;
      RECT 3.015 2.370 3.185 7.410 ;
      RECT 3.410 1.760 3.975 2.090 ;
      RECT 3.805 2.090 3.975 7.410 ;
      RECT 0.180 0.180 5.230 0.590 ;
      RECT 0.180 0.590 0.590 7.790 ;
      RECT 4.820 0.590 5.230 7.790 ;
      RECT 0.180 7.790 5.230 8.200 ;
      RECT 0.180 8.200 0.590 8.930 ;
      RECT 4.820 8.200 5.230 8.930 ;
      RECT 0.180 8.930 5.230 9.340 ;
    LAYER met1 ;
      RECT 2.450 1.190 2.960 2.090 ;
      RECT 1.265 2.390 1.775 7.390 ;
      RECT 2.055 2.390 2.565 7.390 ;
      RECT 2.845 2.390 3.355 7.390 ;
      RECT 3.635 2.390 4.145 7.390 ;
    LAYER met2 ;
      RECT 2.450 1.190 2.960 2.090 ;
      RECT 1.265 2.390 1.775 7.390 ;
      RECT 2.055 2.390 2.565 7.390 ;
      RECT 2.845 2.390 3.355 7.390 ;
      RECT 3.635 2.390 4.145 7.390 ;
    LAYER met3 ;
      RECT 1.265 2.490 4.145 3.490 ;
      RECT 1.265 3.990 4.145 4.990 ;
  END
END nmos_w5_l0p5_f1

END LIBRARY
