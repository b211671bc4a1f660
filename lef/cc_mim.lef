# cc_mim, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cc_mim
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_mim 0 0 ;
  SIZE 45.380 BY 42.240 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.395 0.395 20.505 20.505 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 43.380 0.000 45.380 42.240 ;
    END
  END BOT
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 43.380 42.240 ;
    LAYER met4 ;
      RECT 21.735 0.395 41.845 9.450 ;
      RECT 20.505 9.450 41.845 11.450 ;
      RECT 21.735 11.450 41.845 20.505 ;
      RECT 9.450 20.505 11.450 21.735 ;
      RECT 30.790 20.505 32.790 21.735 ;
      RECT 0.395 21.735 20.505 30.790 ;
      RECT 21.735 21.735 41.845 30.790 ;
      RECT 0.395 30.790 41.845 32.790 ;
      RECT 0.395 32.790 20.505 41.845 ;
      RECT 21.735 32.790 41.845 41.845 ;
  END
END cc_mim

END LIBRARY
