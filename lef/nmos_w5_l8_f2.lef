# nmos_w5_l8_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w5_l8_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w5_l8_f2 0 0 ;
  SIZE 43.440 BY 9.410 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 3.935 42.305 4.935 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.320 1.135 26.120 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 2.435 42.305 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 43.315 0.535 ;
      LAYER met1 ;
        RECT 0.125 8.875 43.315 9.285 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 8.875 ;
      LAYER met1 ;
        RECT 42.905 0.535 43.315 8.875 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 17.490 1.705 25.950 2.035 ;
      RECT 5.055 1.705 9.370 2.035 ;
      RECT 5.055 2.035 5.225 7.355 ;
      RECT 13.345 2.315 13.515 7.355 ;
      RECT 21.635 2.315 21.805 7.355 ;
      RECT 29.925 2.315 30.095 7.355 ;
      RECT 34.070 1.705 38.385 2.035 ;
      RECT 38.215 2.035 38.385 7.355 ;
      RECT 0.125 0.125 43.315 0.535 ;
      RECT 0.125 0.535 0.535 7.735 ;
      RECT 42.905 0.535 43.315 7.735 ;
      RECT 0.125 7.735 43.315 8.145 ;
      RECT 0.125 8.145 0.535 8.875 ;
      RECT 42.905 8.145 43.315 8.875 ;
      RECT 0.125 8.875 43.315 9.285 ;
    LAYER met1 ;
      RECT 17.320 1.135 26.120 2.035 ;
      RECT 1.135 2.335 9.145 7.335 ;
      RECT 9.425 2.335 17.435 7.335 ;
      RECT 17.715 2.335 25.725 7.335 ;
      RECT 26.005 2.335 34.015 7.335 ;
      RECT 34.295 2.335 42.305 7.335 ;
    LAYER met2 ;
      RECT 17.320 1.135 26.120 2.035 ;
      RECT 1.135 2.335 9.145 7.335 ;
      RECT 9.425 2.335 17.435 7.335 ;
      RECT 17.715 2.335 25.725 7.335 ;
      RECT 26.005 2.335 34.015 7.335 ;
      RECT 34.295 2.335 42.305 7.335 ;
    LAYER met3 ;
      RECT 1.135 2.435 42.305 3.435 ;
      RECT 1.135 3.935 42.305 4.935 ;
  END
END nmos_w5_l8_f2

END LIBRARY
