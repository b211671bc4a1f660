# narray_w5_l0p5_aba, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO narray_w5_l0p5_aba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN narray_w5_l0p5_aba 0 0 ;
  SIZE 7.670 BY 13.070 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 10.935 6.460 11.935 ;
    END
  END D
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 9.435 6.460 10.435 ;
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
        RECT 1.210 7.935 6.460 8.935 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.545 0.535 ;
      LAYER met1 ;
        RECT 0.125 12.535 7.545 12.945 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 12.535 ;
      LAYER met1 ;
        RECT 7.135 0.535 7.545 12.535 ;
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
      RECT 0.125 8.145 0.535 12.535 ;
      RECT 7.135 8.145 7.545 12.535 ;
      RECT 0.125 12.535 7.545 12.945 ;
    LAYER met1 ;
      RECT 2.395 1.135 5.275 2.035 ;
      RECT 1.210 2.335 1.720 8.935 ;
      RECT 2.790 2.335 3.300 8.935 ;
      RECT 5.160 2.335 5.670 8.935 ;
      RECT 5.950 2.335 6.460 8.935 ;
      RECT 3.580 2.335 4.090 10.435 ;
      RECT 2.000 2.335 2.510 11.935 ;
      RECT 4.370 2.335 4.880 11.935 ;
    LAYER met2 ;
      RECT 2.395 1.135 5.275 2.035 ;
      RECT 1.210 2.335 1.720 8.935 ;
      RECT 2.790 2.335 3.300 8.935 ;
      RECT 5.160 2.335 5.670 8.935 ;
      RECT 5.950 2.335 6.460 8.935 ;
      RECT 3.580 2.335 4.090 10.435 ;
      RECT 2.000 2.335 2.510 11.935 ;
      RECT 4.370 2.335 4.880 11.935 ;
    LAYER met3 ;
      RECT 1.210 7.935 6.460 8.935 ;
      RECT 1.210 9.435 6.460 10.435 ;
      RECT 1.210 10.935 6.460 11.935 ;
  END
END narray_w5_l0p5_aba

END LIBRARY
