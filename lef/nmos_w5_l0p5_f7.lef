# nmos_w5_l0p5_f7, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w5_l0p5_f7
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w5_l0p5_f7 0 0 ;
  SIZE 10.040 BY 11.570 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 9.435 8.830 10.435 ;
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
        RECT 1.210 7.935 8.830 8.935 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 9.915 0.535 ;
      LAYER met1 ;
        RECT 0.125 11.035 9.915 11.445 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 11.035 ;
      LAYER met1 ;
        RECT 9.505 0.535 9.915 11.035 ;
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
      RECT 0.125 8.145 0.535 11.035 ;
      RECT 9.505 8.145 9.915 11.035 ;
      RECT 0.125 11.035 9.915 11.445 ;
    LAYER met1 ;
      RECT 2.395 1.135 7.645 2.035 ;
      RECT 1.210 2.335 1.720 8.935 ;
      RECT 2.790 2.335 3.300 8.935 ;
      RECT 4.370 2.335 4.880 8.935 ;
      RECT 5.950 2.335 6.460 8.935 ;
      RECT 7.530 2.335 8.040 8.935 ;
      RECT 8.320 2.335 8.830 8.935 ;
      RECT 2.000 2.335 2.510 10.435 ;
      RECT 3.580 2.335 4.090 10.435 ;
      RECT 5.160 2.335 5.670 10.435 ;
      RECT 6.740 2.335 7.250 10.435 ;
    LAYER met2 ;
      RECT 2.395 1.135 7.645 2.035 ;
      RECT 1.210 2.335 1.720 8.935 ;
      RECT 2.790 2.335 3.300 8.935 ;
      RECT 4.370 2.335 4.880 8.935 ;
      RECT 5.950 2.335 6.460 8.935 ;
      RECT 7.530 2.335 8.040 8.935 ;
      RECT 8.320 2.335 8.830 8.935 ;
      RECT 2.000 2.335 2.510 10.435 ;
      RECT 3.580 2.335 4.090 10.435 ;
      RECT 5.160 2.335 5.670 10.435 ;
      RECT 6.740 2.335 7.250 10.435 ;
    LAYER met3 ;
      RECT 1.210 7.935 8.830 8.935 ;
      RECT 1.210 9.435 8.830 10.435 ;
  END
END nmos_w5_l0p5_f7

END LIBRARY
