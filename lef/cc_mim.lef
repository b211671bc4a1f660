# cc_mim, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cc_mim
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_mim 0 0 ;
  SIZE 58.380 BY 55.240 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.395 0.395 27.005 27.005 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 56.380 0.000 58.380 55.240 ;
    END
  END BOT
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 56.380 55.240 ;
    LAYER met4 ;
      RECT 28.235 0.395 54.845 12.700 ;
      RECT 27.005 12.700 54.845 14.700 ;
      RECT 28.235 14.700 54.845 27.005 ;
      RECT 12.700 27.005 14.700 28.235 ;
      RECT 40.540 27.005 42.540 28.235 ;
      RECT 0.395 28.235 27.005 40.540 ;
      RECT 28.235 28.235 54.845 40.540 ;
      RECT 0.395 40.540 54.845 42.540 ;
      RECT 0.395 42.540 27.005 54.845 ;
      RECT 28.235 42.540 54.845 54.845 ;
  END
END cc_mim

END LIBRARY
