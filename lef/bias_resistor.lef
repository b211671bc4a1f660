# bias_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bias_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_resistor 0 0 ;
  SIZE 7.860 BY 33.120 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.275 31.485 4.585 31.985 ;
    END
  END P
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.275 1.135 4.585 1.635 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.735 0.535 ;
      LAYER met1 ;
        RECT 0.125 32.585 7.735 32.995 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 32.585 ;
      LAYER met1 ;
        RECT 7.325 0.535 7.735 32.585 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 2.205 2.745 4.365 ;
      RECT 3.225 2.205 4.635 4.365 ;
      RECT 5.115 2.205 6.525 4.365 ;
      RECT 1.335 28.755 2.745 30.915 ;
      RECT 3.225 28.755 4.635 30.915 ;
      RECT 5.115 28.755 6.525 30.915 ;
      RECT 0.125 0.125 7.735 0.535 ;
      RECT 0.125 0.535 0.535 32.585 ;
      RECT 7.325 0.535 7.735 32.585 ;
      RECT 0.125 32.585 7.735 32.995 ;
    LAYER met1 ;
      RECT 3.275 1.135 4.585 4.335 ;
      RECT 1.385 2.235 2.695 30.885 ;
      RECT 5.165 2.235 6.475 30.885 ;
      RECT 3.275 28.785 4.585 31.985 ;
  END
END bias_resistor

END LIBRARY
