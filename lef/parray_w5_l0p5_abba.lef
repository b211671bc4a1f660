# parray_w5_l0p5_abba, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO parray_w5_l0p5_abba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN parray_w5_l0p5_abba 0 0 ;
  SIZE 7.960 BY 9.820 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 4.140 6.605 5.140 ;
    END
  END D
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 5.640 6.605 6.640 ;
    END
  END E
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.540 1.340 5.420 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 2.640 6.605 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 7.630 0.740 ;
      LAYER met1 ;
        RECT 0.330 9.080 7.630 9.490 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 9.080 ;
      LAYER met1 ;
        RECT 7.220 0.740 7.630 9.080 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.710 1.910 5.250 2.240 ;
      RECT 1.525 1.910 2.090 2.240 ;
      RECT 1.525 2.240 1.695 7.560 ;
      RECT 2.315 2.520 2.485 7.560 ;
      RECT 3.105 2.520 3.275 7.560 ;
      RECT 3.895 2.520 4.065 7.560 ;
      RECT 4.685 2.520 4.855 7.560 ;
      RECT 5.475 2.520 5.645 7.560 ;
      RECT 5.870 1.910 6.435 2.240 ;
      RECT 6.265 2.240 6.435 7.560 ;
      RECT 0.330 0.330 7.630 0.740 ;
      RECT 0.330 0.740 0.740 7.940 ;
      RECT 7.220 0.740 7.630 7.940 ;
      RECT 0.330 7.940 7.630 8.350 ;
      RECT 0.330 8.350 0.740 9.080 ;
      RECT 7.220 8.350 7.630 9.080 ;
      RECT 0.330 9.080 7.630 9.490 ;
    LAYER met1 ;
      RECT 2.540 1.340 5.420 2.240 ;
      RECT 1.355 2.540 1.865 7.540 ;
      RECT 2.145 2.540 2.655 7.540 ;
      RECT 2.935 2.540 3.445 7.540 ;
      RECT 3.725 2.540 4.235 7.540 ;
      RECT 4.515 2.540 5.025 7.540 ;
      RECT 5.305 2.540 5.815 7.540 ;
      RECT 6.095 2.540 6.605 7.540 ;
    LAYER met2 ;
      RECT 2.540 1.340 5.420 2.240 ;
      RECT 1.355 2.540 1.865 7.540 ;
      RECT 2.145 2.540 2.655 7.540 ;
      RECT 2.935 2.540 3.445 7.540 ;
      RECT 3.725 2.540 4.235 7.540 ;
      RECT 4.515 2.540 5.025 7.540 ;
      RECT 5.305 2.540 5.815 7.540 ;
      RECT 6.095 2.540 6.605 7.540 ;
    LAYER met3 ;
      RECT 1.355 2.640 6.605 3.640 ;
      RECT 1.355 4.140 6.605 5.140 ;
      RECT 1.355 5.640 6.605 6.640 ;
  END
END parray_w5_l0p5_abba

END LIBRARY
