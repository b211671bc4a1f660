# pmos_w5_l0p5_f7, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w5_l0p5_f7
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w5_l0p5_f7 0 0 ;
  SIZE 10.330 BY 9.820 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 4.140 8.975 5.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.540 1.340 7.790 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 2.640 8.975 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 10.000 0.740 ;
      LAYER met1 ;
        RECT 0.330 9.080 10.000 9.490 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 9.080 ;
      LAYER met1 ;
        RECT 9.590 0.740 10.000 9.080 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.710 1.910 7.620 2.240 ;
      RECT 1.525 1.910 2.090 2.240 ;
      RECT 1.525 2.240 1.695 7.560 ;
      RECT 2.315 2.520 2.485 7.560 ;
      RECT 3.105 2.520 3.275 7.560 ;
      RECT 3.895 2.520 4.065 7.560 ;
      RECT 4.685 2.520 4.855 7.560 ;
      RECT 5.475 2.520 5.645 7.560 ;
      RECT 6.265 2.520 6.435 7.560 ;
      RECT 7.055 2.520 7.225 7.560 ;
      RECT 7.845 2.520 8.015 7.560 ;
      RECT 8.240 1.910 8.805 2.240 ;
      RECT 8.635 2.240 8.805 7.560 ;
      RECT 0.330 0.330 10.000 0.740 ;
      RECT 0.330 0.740 0.740 7.940 ;
      RECT 9.590 0.740 10.000 7.940 ;
      RECT 0.330 7.940 10.000 8.350 ;
      RECT 0.330 8.350 0.740 9.080 ;
      RECT 9.590 8.350 10.000 9.080 ;
      RECT 0.330 9.080 10.000 9.490 ;
    LAYER met1 ;
      RECT 2.540 1.340 7.790 2.240 ;
      RECT 1.355 2.540 1.865 7.540 ;
      RECT 2.145 2.540 2.655 7.540 ;
      RECT 2.935 2.540 3.445 7.540 ;
      RECT 3.725 2.540 4.235 7.540 ;
      RECT 4.515 2.540 5.025 7.540 ;
      RECT 5.305 2.540 5.815 7.540 ;
      RECT 6.095 2.540 6.605 7.540 ;
      RECT 6.885 2.540 7.395 7.540 ;
      RECT 7.675 2.540 8.185 7.540 ;
      RECT 8.465 2.540 8.975 7.540 ;
    LAYER met2 ;
      RECT 2.540 1.340 7.790 2.240 ;
      RECT 1.355 2.540 1.865 7.540 ;
      RECT 2.145 2.540 2.655 7.540 ;
      RECT 2.935 2.540 3.445 7.540 ;
      RECT 3.725 2.540 4.235 7.540 ;
      RECT 4.515 2.540 5.025 7.540 ;
      RECT 5.305 2.540 5.815 7.540 ;
      RECT 6.095 2.540 6.605 7.540 ;
      RECT 6.885 2.540 7.395 7.540 ;
      RECT 7.675 2.540 8.185 7.540 ;
      RECT 8.465 2.540 8.975 7.540 ;
    LAYER met3 ;
      RECT 1.355 2.640 8.975 3.640 ;
      RECT 1.355 4.140 8.975 5.140 ;
  END
END pmos_w5_l0p5_f7

END LIBRARY
