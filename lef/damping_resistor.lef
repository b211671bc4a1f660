# damping_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO damping_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN damping_resistor 0 0 ;
  SIZE 5.700 BY 12.770 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.555 11.135 3.145 11.635 ;
    END
  END P
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.555 1.135 3.145 1.635 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 5.575 0.535 ;
      LAYER met1 ;
        RECT 0.125 12.235 5.575 12.645 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 12.235 ;
      LAYER met1 ;
        RECT 5.165 0.535 5.575 12.235 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 2.205 2.025 4.365 ;
      RECT 2.505 2.205 3.195 4.365 ;
      RECT 3.675 2.205 4.365 4.365 ;
      RECT 1.335 8.405 2.025 10.565 ;
      RECT 2.505 8.405 3.195 10.565 ;
      RECT 3.675 8.405 4.365 10.565 ;
      RECT 0.125 0.125 5.575 0.535 ;
      RECT 0.125 0.535 0.535 12.235 ;
      RECT 5.165 0.535 5.575 12.235 ;
      RECT 0.125 12.235 5.575 12.645 ;
    LAYER met1 ;
      RECT 2.555 1.135 3.145 4.335 ;
      RECT 1.385 2.235 1.975 10.535 ;
      RECT 3.725 2.235 4.315 10.535 ;
      RECT 2.555 8.435 3.145 11.635 ;
  END
END damping_resistor

END LIBRARY
