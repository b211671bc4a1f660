# cm_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cm_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cm_resistor 0 0 ;
  SIZE 9.750 BY 49.970 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.275 47.435 4.585 47.935 ;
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
        RECT 5.165 48.335 6.475 48.835 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 9.625 0.535 ;
      LAYER met1 ;
        RECT 0.125 49.435 9.625 49.845 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 49.435 ;
      LAYER met1 ;
        RECT 9.215 0.535 9.625 49.435 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 2.205 2.745 4.365 ;
      RECT 3.225 2.205 4.635 4.365 ;
      RECT 5.115 2.205 6.525 4.365 ;
      RECT 7.005 2.205 8.415 4.365 ;
      RECT 1.335 44.705 2.745 46.865 ;
      RECT 3.225 44.705 4.635 46.865 ;
      RECT 5.115 44.705 6.525 46.865 ;
      RECT 7.005 44.705 8.415 46.865 ;
      RECT 0.125 0.125 9.625 0.535 ;
      RECT 0.125 0.535 0.535 49.435 ;
      RECT 9.215 0.535 9.625 49.435 ;
      RECT 0.125 49.435 9.625 49.845 ;
    LAYER met1 ;
      RECT 3.275 1.135 4.585 4.335 ;
      RECT 5.165 1.135 6.475 4.335 ;
      RECT 1.385 2.235 2.695 46.835 ;
      RECT 7.055 2.235 8.365 46.835 ;
      RECT 3.275 44.735 4.585 47.935 ;
      RECT 5.165 44.735 6.475 48.835 ;
  END
END cm_resistor

END LIBRARY
