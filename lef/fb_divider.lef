# fb_divider, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fb_divider
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fb_divider 0 0 ;
  SIZE 28.830 BY 31.920 ;
  PIN VFB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.715 28.485 7.465 28.985 ;
    END
  END VFB
  PIN FB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.375 28.485 24.115 28.985 ;
    END
  END FB
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.705 30.285 17.455 30.785 ;
    END
  END VSS
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 28.705 0.535 ;
      LAYER met1 ;
        RECT 0.125 31.385 28.705 31.795 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 31.385 ;
      LAYER met1 ;
        RECT 28.295 0.535 28.705 31.385 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 3.105 4.185 5.265 ;
      RECT 4.665 3.105 7.515 5.265 ;
      RECT 7.995 3.105 10.845 5.265 ;
      RECT 11.325 3.105 14.175 5.265 ;
      RECT 14.655 3.105 17.505 5.265 ;
      RECT 17.985 3.105 20.835 5.265 ;
      RECT 21.315 3.105 24.165 5.265 ;
      RECT 24.645 3.105 27.495 5.265 ;
      RECT 1.335 25.755 4.185 27.915 ;
      RECT 4.665 25.755 7.515 27.915 ;
      RECT 7.995 25.755 10.845 27.915 ;
      RECT 11.325 25.755 14.175 27.915 ;
      RECT 14.655 25.755 17.505 27.915 ;
      RECT 17.985 25.755 20.835 27.915 ;
      RECT 21.315 25.755 24.165 27.915 ;
      RECT 24.645 25.755 27.495 27.915 ;
      RECT 0.125 0.125 28.705 0.535 ;
      RECT 0.125 0.535 0.535 31.385 ;
      RECT 28.295 0.535 28.705 31.385 ;
      RECT 0.125 31.385 28.705 31.795 ;
    LAYER met1 ;
      RECT 4.715 2.035 7.465 5.235 ;
      RECT 8.045 2.035 10.795 5.235 ;
      RECT 11.375 1.135 14.125 5.235 ;
      RECT 14.705 1.135 17.455 5.235 ;
      RECT 18.035 2.035 20.785 5.235 ;
      RECT 21.365 2.035 24.115 5.235 ;
      RECT 1.385 3.135 4.135 27.885 ;
      RECT 24.695 3.135 27.445 27.885 ;
      RECT 4.715 25.785 7.465 28.985 ;
      RECT 11.375 25.785 14.125 28.985 ;
      RECT 21.365 25.785 24.115 28.985 ;
      RECT 8.045 25.785 10.795 29.885 ;
      RECT 18.035 25.785 20.785 29.885 ;
      RECT 14.705 25.785 17.455 30.785 ;
    LAYER met2 ;
      RECT 11.375 1.135 17.455 1.635 ;
      RECT 4.715 2.035 10.795 2.535 ;
      RECT 18.035 2.035 24.115 2.535 ;
      RECT 8.045 29.385 20.785 29.885 ;
  END
END fb_divider

END LIBRARY
