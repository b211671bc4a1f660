# cc_mim, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cc_mim
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_mim 0 0 ;
  SIZE 63.380 BY 60.240 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.395 0.395 29.505 29.505 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 61.380 0.000 63.380 60.240 ;
    END
  END BOT
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 61.380 60.240 ;
    LAYER met4 ;
      RECT 30.735 0.395 59.845 13.950 ;
      RECT 29.505 13.950 59.845 15.950 ;
      RECT 30.735 15.950 59.845 29.505 ;
      RECT 13.950 29.505 15.950 30.735 ;
      RECT 44.290 29.505 46.290 30.735 ;
      RECT 0.395 30.735 29.505 44.290 ;
      RECT 30.735 30.735 59.845 44.290 ;
      RECT 0.395 44.290 59.845 46.290 ;
      RECT 0.395 46.290 29.505 59.845 ;
      RECT 30.735 46.290 59.845 59.845 ;
  END
END cc_mim

END LIBRARY
