# cm_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cm_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cm_resistor 0 0 ;
  SIZE 9.750 BY 54.570 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.275 52.035 4.585 52.535 ;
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
        RECT 5.165 52.935 6.475 53.435 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 9.625 0.535 ;
      LAYER met1 ;
        RECT 0.125 54.035 9.625 54.445 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 54.035 ;
      LAYER met1 ;
        RECT 9.215 0.535 9.625 54.035 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 2.205 2.745 4.365 ;
      RECT 3.225 2.205 4.635 4.365 ;
      RECT 5.115 2.205 6.525 4.365 ;
      RECT 7.005 2.205 8.415 4.365 ;
      RECT 1.335 49.305 2.745 51.465 ;
      RECT 3.225 49.305 4.635 51.465 ;
      RECT 5.115 49.305 6.525 51.465 ;
      RECT 7.005 49.305 8.415 51.465 ;
      RECT 0.125 0.125 9.625 0.535 ;
      RECT 0.125 0.535 0.535 54.035 ;
      RECT 9.215 0.535 9.625 54.035 ;
      RECT 0.125 54.035 9.625 54.445 ;
    LAYER met1 ;
      RECT 3.275 1.135 4.585 4.335 ;
      RECT 5.165 1.135 6.475 4.335 ;
      RECT 1.385 2.235 2.695 51.435 ;
      RECT 7.055 2.235 8.365 51.435 ;
      RECT 3.275 49.335 4.585 52.535 ;
      RECT 5.165 49.335 6.475 53.435 ;
  END
END cm_resistor

END LIBRARY
