# nmos_w100_l0p5_f2_butted, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w100_l0p5_f2_butted
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w100_l0p5_f2_butted 0 0 ;
  SIZE 9.040 BY 103.765 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 3.990 7.775 4.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.870 1.190 5.170 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 1.265 2.490 7.775 3.490 ;
      LAYER met1 ;
        RECT 0.180 0.180 8.860 0.590 ;
      LAYER met1 ;
        RECT 0.180 103.175 8.860 103.585 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 103.175 ;
      LAYER met1 ;
        RECT 8.450 0.590 8.860 103.175 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT 4.040 1.760 5.000 2.090 ;
      RECT 1.435 1.760 2.710 2.090 ;
      RECT 1.435 2.090 2.315 102.240 ;
      RECT 2.935 2.540 3.815 102.240 ;
      RECT 5.225 2.540 6.105 102.240 ;
      RECT 6.330 1.760 7.605 2.090 ;
      RECT 6.725 2.090 7.605 102.240 ;
      RECT 4.435 2.370 4.605 102.410 ;
      RECT 0.180 0.180 8.860 0.590 ;
      RECT 0.180 0.590 0.590 103.175 ;
      RECT 8.450 0.590 8.860 103.175 ;
      RECT 0.180 103.175 8.860 103.585 ;
    LAYER met1 ;
      RECT 3.870 1.190 5.170 2.090 ;
      RECT 1.265 2.390 2.485 102.390 ;
      RECT 2.765 2.390 3.985 102.390 ;
      RECT 4.265 2.390 4.775 102.390 ;
      RECT 5.055 2.390 6.275 102.390 ;
      RECT 6.555 2.390 7.775 102.390 ;
    LAYER met2 ;
      RECT 3.870 1.190 5.170 2.090 ;
      RECT 1.265 2.390 2.485 102.390 ;
      RECT 2.765 2.390 3.985 102.390 ;
      RECT 4.265 2.390 4.775 102.390 ;
      RECT 5.055 2.390 6.275 102.390 ;
      RECT 6.555 2.390 7.775 102.390 ;
    LAYER met3 ;
      RECT 1.265 2.490 7.775 3.490 ;
      RECT 1.265 3.990 7.775 4.990 ;
  END
END nmos_w100_l0p5_f2_butted

END LIBRARY
