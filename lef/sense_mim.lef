# sense_mim, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_mim
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sense_mim 0 0 ;
  SIZE 48.380 BY 45.240 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.395 0.395 22.005 22.005 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 46.380 0.000 48.380 45.240 ;
    END
  END BOT
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 46.380 45.240 ;
    LAYER met4 ;
      RECT 23.235 0.395 44.845 10.200 ;
      RECT 22.005 10.200 44.845 12.200 ;
      RECT 23.235 12.200 44.845 22.005 ;
      RECT 10.200 22.005 12.200 23.235 ;
      RECT 33.040 22.005 35.040 23.235 ;
      RECT 0.395 23.235 22.005 33.040 ;
      RECT 23.235 23.235 44.845 33.040 ;
      RECT 0.395 33.040 44.845 35.040 ;
      RECT 0.395 35.040 22.005 44.845 ;
      RECT 23.235 35.040 44.845 44.845 ;
  END
END sense_mim

END LIBRARY
