# mim_w5p865_l5p865_3x1, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_w5p865_l5p865_3x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mim_w5p865_l5p865_3x1 0 0 ;
  SIZE 22.815 BY 6.265 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.395 0.395 5.870 5.870 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.815 0.000 22.815 6.265 ;
    END
  END BOT
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 20.815 6.265 ;
    LAYER met4 ;
      RECT 7.100 0.395 12.575 2.130 ;
      RECT 13.805 0.395 19.280 2.130 ;
      RECT 5.870 2.130 19.280 4.130 ;
      RECT 7.100 4.130 12.575 5.870 ;
      RECT 13.805 4.130 19.280 5.870 ;
  END
END mim_w5p865_l5p865_3x1

END LIBRARY
