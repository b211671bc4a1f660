# narray_w5_l0p5_aba, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO narray_w5_l0p5_aba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN narray_w5_l0p5_aba 0 0 ;
  SIZE 7.670 BY 9.410 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 5.435 6.460 6.435 ;
    END
  END D
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 3.935 6.460 4.935 ;
    END
  END E
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.395 1.135 5.275 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 2.435 6.460 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.545 0.535 ;
      LAYER met1 ;
        RECT 0.125 8.875 7.545 9.285 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 8.875 ;
      LAYER met1 ;
        RECT 7.135 0.535 7.545 8.875 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.565 1.705 5.105 2.035 ;
      RECT 1.380 1.705 1.945 2.035 ;
      RECT 1.380 2.035 1.550 7.355 ;
      RECT 2.170 2.315 2.340 7.355 ;
      RECT 2.960 2.315 3.130 7.355 ;
      RECT 3.750 2.315 3.920 7.355 ;
      RECT 4.540 2.315 4.710 7.355 ;
      RECT 5.330 2.315 5.500 7.355 ;
      RECT 5.725 1.705 6.290 2.035 ;
      RECT 6.120 2.035 6.290 7.355 ;
      RECT 0.125 0.125 7.545 0.535 ;
      RECT 0.125 0.535 0.535 7.735 ;
      RECT 7.135 0.535 7.545 7.735 ;
      RECT 0.125 7.735 7.545 8.145 ;
      RECT 0.125 8.145 0.535 8.875 ;
      RECT 7.135 8.145 7.545 8.875 ;
      RECT 0.125 8.875 7.545 9.285 ;
    LAYER met1 ;
      RECT 2.395 1.135 5.275 2.035 ;
      RECT 1.210 2.335 1.720 7.335 ;
      RECT 2.000 2.335 2.510 7.335 ;
      RECT 2.790 2.335 3.300 7.335 ;
      RECT 3.580 2.335 4.090 7.335 ;
      RECT 4.370 2.335 4.880 7.335 ;
      RECT 5.160 2.335 5.670 7.335 ;
      RECT 5.950 2.335 6.460 7.335 ;
    LAYER met2 ;
      RECT 2.395 1.135 5.275 2.035 ;
      RECT 1.210 2.335 1.720 7.335 ;
      RECT 2.000 2.335 2.510 7.335 ;
      RECT 2.790 2.335 3.300 7.335 ;
      RECT 3.580 2.335 4.090 7.335 ;
      RECT 4.370 2.335 4.880 7.335 ;
      RECT 5.160 2.335 5.670 7.335 ;
      RECT 5.950 2.335 6.460 7.335 ;
    LAYER met3 ;
      RECT 1.210 2.435 6.460 3.435 ;
      RECT 1.210 3.935 6.460 4.935 ;
      RECT 1.210 5.435 6.460 6.435 ;
  END
END narray_w5_l0p5_aba

END LIBRARY
