# pmos_w0p42_l0p5_f1_double, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w0p42_l0p5_f1_double
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w0p42_l0p5_f1_double 0 0 ;
  SIZE 7.660 BY 8.550 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 5.175 5.270 6.175 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.575 2.375 4.085 3.275 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 3.675 5.270 4.675 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.365 1.365 6.295 1.775 ;
      LAYER met1 ;
        RECT 1.365 6.775 6.295 7.185 ;
      LAYER met1 ;
        RECT 1.365 1.775 1.775 6.775 ;
      LAYER met1 ;
        RECT 5.885 1.775 6.295 6.775 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.535 0.535 ;
      LAYER met1 ;
        RECT 0.125 8.015 7.535 8.425 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 8.015 ;
      LAYER met1 ;
        RECT 7.125 0.535 7.535 8.015 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 3.745 2.945 3.915 3.275 ;
      RECT 2.560 2.945 3.125 3.275 ;
      RECT 2.560 3.275 2.730 4.015 ;
      RECT 3.350 3.555 3.520 4.015 ;
      RECT 4.140 3.555 4.310 4.015 ;
      RECT 4.535 2.945 5.100 3.275 ;
      RECT 4.930 3.275 5.100 4.015 ;
      RECT 1.365 1.365 6.295 1.775 ;
      RECT 1.365 1.775 1.775 4.395 ;
      RECT 5.885 1.775 6.295 4.395 ;
      RECT 1.365 4.395 6.295 4.805 ;
      RECT 1.365 4.805 1.775 6.775 ;
      RECT 5.885 4.805 6.295 6.775 ;
      RECT 1.365 6.775 6.295 7.185 ;
      RECT 0.125 0.125 7.535 0.535 ;
      RECT 0.125 0.535 0.535 8.015 ;
      RECT 7.125 0.535 7.535 8.015 ;
      RECT 0.125 8.015 7.535 8.425 ;
    LAYER met1 ;
      RECT 3.575 2.375 4.085 3.275 ;
      RECT 2.390 3.575 2.900 4.675 ;
      RECT 3.970 3.575 4.480 4.675 ;
      RECT 4.760 3.575 5.270 4.675 ;
      RECT 3.180 3.575 3.690 6.175 ;
    LAYER met2 ;
      RECT 3.575 2.375 4.085 3.275 ;
      RECT 2.390 3.575 2.900 4.675 ;
      RECT 3.970 3.575 4.480 4.675 ;
      RECT 4.760 3.575 5.270 4.675 ;
      RECT 3.180 3.575 3.690 6.175 ;
    LAYER met3 ;
      RECT 2.390 3.675 5.270 4.675 ;
      RECT 2.390 5.175 5.270 6.175 ;
  END
END pmos_w0p42_l0p5_f1_double

END LIBRARY
