# nmos_w100_l0p5_f2_butted, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w100_l0p5_f2_butted
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w100_l0p5_f2_butted 0 0 ;
  SIZE 8.930 BY 103.655 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 3.935 7.720 4.935 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.815 1.135 5.115 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 1.210 2.435 7.720 3.435 ;
      LAYER met1 ;
        RECT 0.125 0.125 8.805 0.535 ;
      LAYER met1 ;
        RECT 0.125 103.120 8.805 103.530 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 103.120 ;
      LAYER met1 ;
        RECT 8.395 0.535 8.805 103.120 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT 3.985 1.705 4.945 2.035 ;
      RECT 1.380 1.705 2.655 2.035 ;
      RECT 1.380 2.035 2.260 102.185 ;
      RECT 2.880 2.485 3.760 102.185 ;
      RECT 5.170 2.485 6.050 102.185 ;
      RECT 6.275 1.705 7.550 2.035 ;
      RECT 6.670 2.035 7.550 102.185 ;
      RECT 4.380 2.315 4.550 102.355 ;
      RECT 0.125 0.125 8.805 0.535 ;
      RECT 0.125 0.535 0.535 103.120 ;
      RECT 8.395 0.535 8.805 103.120 ;
      RECT 0.125 103.120 8.805 103.530 ;
    LAYER met1 ;
      RECT 3.815 1.135 5.115 2.035 ;
      RECT 1.210 2.335 2.430 102.335 ;
      RECT 2.710 2.335 3.930 102.335 ;
      RECT 4.210 2.335 4.720 102.335 ;
      RECT 5.000 2.335 6.220 102.335 ;
      RECT 6.500 2.335 7.720 102.335 ;
    LAYER met2 ;
      RECT 3.815 1.135 5.115 2.035 ;
      RECT 1.210 2.335 2.430 102.335 ;
      RECT 2.710 2.335 3.930 102.335 ;
      RECT 4.210 2.335 4.720 102.335 ;
      RECT 5.000 2.335 6.220 102.335 ;
      RECT 6.500 2.335 7.720 102.335 ;
    LAYER met3 ;
      RECT 1.210 2.435 7.720 3.435 ;
      RECT 1.210 3.935 7.720 4.935 ;
  END
END nmos_w100_l0p5_f2_butted

END LIBRARY
