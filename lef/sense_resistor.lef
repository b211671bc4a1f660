# sense_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sense_resistor 0 0 ;
  SIZE 101.550 BY 31.970 ;
  PIN ISNS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.595 30.335 93.955 30.835 ;
    END
  END ISNS
  PIN ISNS_RTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.595 1.135 93.955 1.635 ;
    END
  END ISNS_RTN
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 101.425 0.535 ;
      LAYER met1 ;
        RECT 0.125 31.435 101.425 31.845 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 31.435 ;
      LAYER met1 ;
        RECT 101.015 0.535 101.425 31.435 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 2.205 7.065 4.365 ;
      RECT 7.545 2.205 13.275 4.365 ;
      RECT 13.755 2.205 19.485 4.365 ;
      RECT 19.965 2.205 25.695 4.365 ;
      RECT 26.175 2.205 31.905 4.365 ;
      RECT 32.385 2.205 38.115 4.365 ;
      RECT 38.595 2.205 44.325 4.365 ;
      RECT 44.805 2.205 50.535 4.365 ;
      RECT 51.015 2.205 56.745 4.365 ;
      RECT 57.225 2.205 62.955 4.365 ;
      RECT 63.435 2.205 69.165 4.365 ;
      RECT 69.645 2.205 75.375 4.365 ;
      RECT 75.855 2.205 81.585 4.365 ;
      RECT 82.065 2.205 87.795 4.365 ;
      RECT 88.275 2.205 94.005 4.365 ;
      RECT 94.485 2.205 100.215 4.365 ;
      RECT 1.335 27.605 7.065 29.765 ;
      RECT 7.545 27.605 13.275 29.765 ;
      RECT 13.755 27.605 19.485 29.765 ;
      RECT 19.965 27.605 25.695 29.765 ;
      RECT 26.175 27.605 31.905 29.765 ;
      RECT 32.385 27.605 38.115 29.765 ;
      RECT 38.595 27.605 44.325 29.765 ;
      RECT 44.805 27.605 50.535 29.765 ;
      RECT 51.015 27.605 56.745 29.765 ;
      RECT 57.225 27.605 62.955 29.765 ;
      RECT 63.435 27.605 69.165 29.765 ;
      RECT 69.645 27.605 75.375 29.765 ;
      RECT 75.855 27.605 81.585 29.765 ;
      RECT 82.065 27.605 87.795 29.765 ;
      RECT 88.275 27.605 94.005 29.765 ;
      RECT 94.485 27.605 100.215 29.765 ;
      RECT 0.125 0.125 101.425 0.535 ;
      RECT 0.125 0.535 0.535 31.435 ;
      RECT 101.015 0.535 101.425 31.435 ;
      RECT 0.125 31.435 101.425 31.845 ;
    LAYER met1 ;
      RECT 7.595 1.135 13.225 4.335 ;
      RECT 13.805 1.135 19.435 4.335 ;
      RECT 20.015 1.135 25.645 4.335 ;
      RECT 26.225 1.135 31.855 4.335 ;
      RECT 32.435 1.135 38.065 4.335 ;
      RECT 38.645 1.135 44.275 4.335 ;
      RECT 44.855 1.135 50.485 4.335 ;
      RECT 51.065 1.135 56.695 4.335 ;
      RECT 57.275 1.135 62.905 4.335 ;
      RECT 63.485 1.135 69.115 4.335 ;
      RECT 69.695 1.135 75.325 4.335 ;
      RECT 75.905 1.135 81.535 4.335 ;
      RECT 82.115 1.135 87.745 4.335 ;
      RECT 88.325 1.135 93.955 4.335 ;
      RECT 1.385 2.235 7.015 29.735 ;
      RECT 94.535 2.235 100.165 29.735 ;
      RECT 7.595 27.635 13.225 30.835 ;
      RECT 13.805 27.635 19.435 30.835 ;
      RECT 20.015 27.635 25.645 30.835 ;
      RECT 26.225 27.635 31.855 30.835 ;
      RECT 32.435 27.635 38.065 30.835 ;
      RECT 38.645 27.635 44.275 30.835 ;
      RECT 44.855 27.635 50.485 30.835 ;
      RECT 51.065 27.635 56.695 30.835 ;
      RECT 57.275 27.635 62.905 30.835 ;
      RECT 63.485 27.635 69.115 30.835 ;
      RECT 69.695 27.635 75.325 30.835 ;
      RECT 75.905 27.635 81.535 30.835 ;
      RECT 82.115 27.635 87.745 30.835 ;
      RECT 88.325 27.635 93.955 30.835 ;
  END
END sense_resistor

END LIBRARY
