# cc_mim, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cc_mim
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_mim 0 0 ;
  SIZE 60.380 BY 57.240 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.395 0.395 28.005 28.005 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.380 0.000 60.380 57.240 ;
    END
  END BOT
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 58.380 57.240 ;
    LAYER met4 ;
      RECT 29.235 0.395 56.845 13.200 ;
      RECT 28.005 13.200 56.845 15.200 ;
      RECT 29.235 15.200 56.845 28.005 ;
      RECT 13.200 28.005 15.200 29.235 ;
      RECT 42.040 28.005 44.040 29.235 ;
      RECT 0.395 29.235 28.005 42.040 ;
      RECT 29.235 29.235 56.845 42.040 ;
      RECT 0.395 42.040 56.845 44.040 ;
      RECT 0.395 44.040 28.005 56.845 ;
      RECT 29.235 44.040 56.845 56.845 ;
  END
END cc_mim

END LIBRARY
