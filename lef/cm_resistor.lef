# cm_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cm_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cm_resistor 0 0 ;
  SIZE 9.750 BY 51.170 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.275 48.635 4.585 49.135 ;
    END
  END P
  PIN CM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.275 1.135 6.475 1.635 ;
    END
  END CM
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.165 49.535 6.475 50.035 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 9.625 0.535 ;
      LAYER met1 ;
        RECT 0.125 50.635 9.625 51.045 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 50.635 ;
      LAYER met1 ;
        RECT 9.215 0.535 9.625 50.635 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 2.205 2.745 4.365 ;
      RECT 3.225 2.205 4.635 4.365 ;
      RECT 5.115 2.205 6.525 4.365 ;
      RECT 7.005 2.205 8.415 4.365 ;
      RECT 1.335 45.905 2.745 48.065 ;
      RECT 3.225 45.905 4.635 48.065 ;
      RECT 5.115 45.905 6.525 48.065 ;
      RECT 7.005 45.905 8.415 48.065 ;
      RECT 0.125 0.125 9.625 0.535 ;
      RECT 0.125 0.535 0.535 50.635 ;
      RECT 9.215 0.535 9.625 50.635 ;
      RECT 0.125 50.635 9.625 51.045 ;
    LAYER met1 ;
      RECT 3.275 1.135 4.585 4.335 ;
      RECT 5.165 1.135 6.475 4.335 ;
      RECT 1.385 2.235 2.695 48.035 ;
      RECT 7.055 2.235 8.365 48.035 ;
      RECT 3.275 45.935 4.585 49.135 ;
      RECT 5.165 45.935 6.475 50.035 ;
  END
END cm_resistor

END LIBRARY
