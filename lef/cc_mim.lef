# cc_mim, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cc_mim
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_mim 0 0 ;
  SIZE 68.380 BY 65.240 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.395 0.395 32.005 32.005 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 66.380 0.000 68.380 65.240 ;
    END
  END BOT
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 66.380 65.240 ;
    LAYER met4 ;
      RECT 33.235 0.395 64.845 15.200 ;
      RECT 32.005 15.200 64.845 17.200 ;
      RECT 33.235 17.200 64.845 32.005 ;
      RECT 15.200 32.005 17.200 33.235 ;
      RECT 48.040 32.005 50.040 33.235 ;
      RECT 0.395 33.235 32.005 48.040 ;
      RECT 33.235 33.235 64.845 48.040 ;
      RECT 0.395 48.040 64.845 50.040 ;
      RECT 0.395 50.040 32.005 64.845 ;
      RECT 33.235 50.040 64.845 64.845 ;
  END
END cc_mim

END LIBRARY
