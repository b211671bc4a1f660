# nmos_w2_l20_f1, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w2_l20_f1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w2_l20_f1 0 0 ;
  SIZE 83.150 BY 6.410 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 3.935 82.015 4.935 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 41.320 1.135 41.830 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 2.435 82.015 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 83.025 0.535 ;
      LAYER met1 ;
        RECT 0.125 5.875 83.025 6.285 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 5.875 ;
      LAYER met1 ;
        RECT 82.615 0.535 83.025 5.875 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 41.490 1.705 41.660 2.035 ;
      RECT 11.055 1.705 21.370 2.035 ;
      RECT 11.055 2.035 11.225 4.355 ;
      RECT 31.345 2.315 31.515 4.355 ;
      RECT 51.635 2.315 51.805 4.355 ;
      RECT 61.780 1.705 72.095 2.035 ;
      RECT 71.925 2.035 72.095 4.355 ;
      RECT 0.125 0.125 83.025 0.535 ;
      RECT 0.125 0.535 0.535 4.735 ;
      RECT 82.615 0.535 83.025 4.735 ;
      RECT 0.125 4.735 83.025 5.145 ;
      RECT 0.125 5.145 0.535 5.875 ;
      RECT 82.615 5.145 83.025 5.875 ;
      RECT 0.125 5.875 83.025 6.285 ;
    LAYER met1 ;
      RECT 41.320 1.135 41.830 2.035 ;
      RECT 1.135 2.335 21.145 4.335 ;
      RECT 41.715 2.335 61.725 4.335 ;
      RECT 62.005 2.335 82.015 4.335 ;
      RECT 21.425 2.335 41.435 4.935 ;
    LAYER met2 ;
      RECT 41.320 1.135 41.830 2.035 ;
      RECT 1.135 2.335 21.145 4.335 ;
      RECT 41.715 2.335 61.725 4.335 ;
      RECT 62.005 2.335 82.015 4.335 ;
      RECT 21.425 2.335 41.435 4.935 ;
    LAYER met3 ;
      RECT 1.135 2.435 82.015 3.435 ;
      RECT 1.135 3.935 82.015 4.935 ;
  END
END nmos_w2_l20_f1

END LIBRARY
