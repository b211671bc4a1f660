# nmos_w5_l0p5_f1, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w5_l0p5_f1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w5_l0p5_f1 0 0 ;
  SIZE 5.300 BY 9.410 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 3.935 4.090 4.935 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.395 1.135 2.905 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 2.435 4.090 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 5.175 0.535 ;
      LAYER met1 ;
        RECT 0.125 8.875 5.175 9.285 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 8.875 ;
      LAYER met1 ;
        RECT 4.765 0.535 5.175 8.875 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.565 1.705 2.735 2.035 ;
      RECT 1.380 1.705 1.945 2.035 ;
      RECT 1.380 2.035 1.550 7.355 ;
      RECT 2.170 2.315 2.340 7.355 ;
      RECT 2.960 2.315 3.130 7.355 ;
      RECT 3.355 1.705 3.920 2.035 ;
      RECT 3.750 2.035 3.920 7.355 ;
      RECT 0.125 0.125 5.175 0.535 ;
      RECT 0.125 0.535 0.535 7.735 ;
      RECT 4.765 0.535 5.175 7.735 ;
      RECT 0.125 7.735 5.175 8.145 ;
      RECT 0.125 8.145 0.535 8.875 ;
      RECT 4.765 8.145 5.175 8.875 ;
      RECT 0.125 8.875 5.175 9.285 ;
    LAYER met1 ;
      RECT 2.395 1.135 2.905 2.035 ;
      RECT 1.210 2.335 1.720 7.335 ;
      RECT 2.000 2.335 2.510 7.335 ;
      RECT 2.790 2.335 3.300 7.335 ;
      RECT 3.580 2.335 4.090 7.335 ;
    LAYER met2 ;
      RECT 2.395 1.135 2.905 2.035 ;
      RECT 1.210 2.335 1.720 7.335 ;
      RECT 2.000 2.335 2.510 7.335 ;
      RECT 2.790 2.335 3.300 7.335 ;
      RECT 3.580 2.335 4.090 7.335 ;
    LAYER met3 ;
      RECT 1.210 2.435 4.090 3.435 ;
      RECT 1.210 3.935 4.090 4.935 ;
  END
END nmos_w5_l0p5_f1

END LIBRARY
