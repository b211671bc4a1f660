# nulling_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nulling_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nulling_resistor 0 0 ;
  SIZE 7.860 BY 19.270 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.275 17.635 4.585 18.135 ;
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
        RECT 0.125 18.735 7.735 19.145 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 18.735 ;
      LAYER met1 ;
        RECT 7.325 0.535 7.735 18.735 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 2.205 2.745 4.365 ;
      RECT 3.225 2.205 4.635 4.365 ;
      RECT 5.115 2.205 6.525 4.365 ;
      RECT 1.335 14.905 2.745 17.065 ;
      RECT 3.225 14.905 4.635 17.065 ;
      RECT 5.115 14.905 6.525 17.065 ;
      RECT 0.125 0.125 7.735 0.535 ;
      RECT 0.125 0.535 0.535 18.735 ;
      RECT 7.325 0.535 7.735 18.735 ;
      RECT 0.125 18.735 7.735 19.145 ;
    LAYER met1 ;
      RECT 3.275 1.135 4.585 4.335 ;
      RECT 1.385 2.235 2.695 17.035 ;
      RECT 5.165 2.235 6.475 17.035 ;
      RECT 3.275 14.935 4.585 18.135 ;
  END
END nulling_resistor

END LIBRARY
