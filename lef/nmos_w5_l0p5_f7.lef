# nmos_w5_l0p5_f7, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w5_l0p5_f7
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w5_l0p5_f7 0 0 ;
  SIZE 10.040 BY 9.410 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 3.935 8.830 4.935 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.395 1.135 7.645 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 2.435 8.830 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 9.915 0.535 ;
      LAYER met1 ;
        RECT 0.125 8.875 9.915 9.285 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 8.875 ;
      LAYER met1 ;
        RECT 9.505 0.535 9.915 8.875 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.565 1.705 7.475 2.035 ;
      RECT 1.380 1.705 1.945 2.035 ;
      RECT 1.380 2.035 1.550 7.355 ;
      RECT 2.170 2.315 2.340 7.355 ;
      RECT 2.960 2.315 3.130 7.355 ;
      RECT 3.750 2.315 3.920 7.355 ;
      RECT 4.540 2.315 4.710 7.355 ;
      RECT 5.330 2.315 5.500 7.355 ;
      RECT 6.120 2.315 6.290 7.355 ;
      RECT 6.910 2.315 7.080 7.355 ;
      RECT 7.700 2.315 7.870 7.355 ;
      RECT 8.095 1.705 8.660 2.035 ;
      RECT 8.490 2.035 8.660 7.355 ;
      RECT 0.125 0.125 9.915 0.535 ;
      RECT 0.125 0.535 0.535 7.735 ;
      RECT 9.505 0.535 9.915 7.735 ;
      RECT 0.125 7.735 9.915 8.145 ;
      RECT 0.125 8.145 0.535 8.875 ;
      RECT 9.505 8.145 9.915 8.875 ;
      RECT 0.125 8.875 9.915 9.285 ;
    LAYER met1 ;
      RECT 2.395 1.135 7.645 2.035 ;
      RECT 1.210 2.335 1.720 7.335 ;
      RECT 2.000 2.335 2.510 7.335 ;
      RECT 2.790 2.335 3.300 7.335 ;
      RECT 3.580 2.335 4.090 7.335 ;
      RECT 4.370 2.335 4.880 7.335 ;
      RECT 5.160 2.335 5.670 7.335 ;
      RECT 5.950 2.335 6.460 7.335 ;
      RECT 6.740 2.335 7.250 7.335 ;
      RECT 7.530 2.335 8.040 7.335 ;
      RECT 8.320 2.335 8.830 7.335 ;
    LAYER met2 ;
      RECT 2.395 1.135 7.645 2.035 ;
      RECT 1.210 2.335 1.720 7.335 ;
      RECT 2.000 2.335 2.510 7.335 ;
      RECT 2.790 2.335 3.300 7.335 ;
      RECT 3.580 2.335 4.090 7.335 ;
      RECT 4.370 2.335 4.880 7.335 ;
      RECT 5.160 2.335 5.670 7.335 ;
      RECT 5.950 2.335 6.460 7.335 ;
      RECT 6.740 2.335 7.250 7.335 ;
      RECT 7.530 2.335 8.040 7.335 ;
      RECT 8.320 2.335 8.830 7.335 ;
    LAYER met3 ;
      RECT 1.210 2.435 8.830 3.435 ;
      RECT 1.210 3.935 8.830 4.935 ;
  END
END nmos_w5_l0p5_f7

END LIBRARY
