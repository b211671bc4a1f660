# nmos_w0p425_l0p505_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w0p425_l0p505_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w0p425_l0p505_f2 0 0 ;
  SIZE 6.110 BY 6.070 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 3.935 4.900 4.935 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.400 1.135 3.705 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 2.435 4.900 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 5.985 0.535 ;
      LAYER met1 ;
        RECT 0.125 5.535 5.985 5.945 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 5.535 ;
      LAYER met1 ;
        RECT 5.575 0.535 5.985 5.535 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.570 1.705 3.535 2.035 ;
      RECT 1.380 1.705 1.945 2.035 ;
      RECT 1.380 2.035 1.550 2.780 ;
      RECT 2.175 2.315 2.345 2.780 ;
      RECT 2.970 2.315 3.140 2.780 ;
      RECT 3.765 2.315 3.935 2.780 ;
      RECT 4.160 1.705 4.730 2.035 ;
      RECT 4.560 2.035 4.730 2.780 ;
      RECT 0.125 0.125 5.985 0.535 ;
      RECT 0.125 0.535 0.535 3.160 ;
      RECT 5.575 0.535 5.985 3.160 ;
      RECT 0.125 3.160 5.985 3.570 ;
      RECT 0.125 3.570 0.535 5.535 ;
      RECT 5.575 3.570 5.985 5.535 ;
      RECT 0.125 5.535 5.985 5.945 ;
    LAYER met1 ;
      RECT 2.400 1.135 3.705 2.035 ;
      RECT 1.210 2.335 1.720 3.435 ;
      RECT 2.005 2.335 2.515 3.435 ;
      RECT 3.595 2.335 4.105 3.435 ;
      RECT 4.390 2.335 4.900 3.435 ;
      RECT 2.800 2.335 3.310 4.935 ;
    LAYER met2 ;
      RECT 2.400 1.135 3.705 2.035 ;
      RECT 1.210 2.335 1.720 3.435 ;
      RECT 2.005 2.335 2.515 3.435 ;
      RECT 3.595 2.335 4.105 3.435 ;
      RECT 4.390 2.335 4.900 3.435 ;
      RECT 2.800 2.335 3.310 4.935 ;
    LAYER met3 ;
      RECT 1.210 2.435 4.900 3.435 ;
      RECT 1.210 3.935 4.900 4.935 ;
  END
END nmos_w0p425_l0p505_f2

END LIBRARY
