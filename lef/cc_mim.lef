# cc_mim, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cc_mim
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_mim 0 0 ;
  SIZE 62.380 BY 59.240 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.395 0.395 29.005 29.005 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 60.380 0.000 62.380 59.240 ;
    END
  END BOT
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 60.380 59.240 ;
    LAYER met4 ;
      RECT 30.235 0.395 58.845 13.700 ;
      RECT 29.005 13.700 58.845 15.700 ;
      RECT 30.235 15.700 58.845 29.005 ;
      RECT 13.700 29.005 15.700 30.235 ;
      RECT 43.540 29.005 45.540 30.235 ;
      RECT 0.395 30.235 29.005 43.540 ;
      RECT 30.235 30.235 58.845 43.540 ;
      RECT 0.395 43.540 58.845 45.540 ;
      RECT 0.395 45.540 29.005 58.845 ;
      RECT 30.235 45.540 58.845 58.845 ;
  END
END cc_mim

END LIBRARY
