# pmos_w5_l0p5_f7, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w5_l0p5_f7
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w5_l0p5_f7 0 0 ;
  SIZE 10.330 BY 11.980 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 9.640 8.975 10.640 ;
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
        RECT 1.355 8.140 8.975 9.140 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 10.000 0.740 ;
      LAYER met1 ;
        RECT 0.330 11.240 10.000 11.650 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 11.240 ;
      LAYER met1 ;
        RECT 9.590 0.740 10.000 11.240 ;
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
      RECT 0.330 8.350 0.740 11.240 ;
      RECT 9.590 8.350 10.000 11.240 ;
      RECT 0.330 11.240 10.000 11.650 ;
    LAYER met1 ;
      RECT 2.540 1.340 7.790 2.240 ;
      RECT 1.355 2.540 1.865 9.140 ;
      RECT 2.935 2.540 3.445 9.140 ;
      RECT 4.515 2.540 5.025 9.140 ;
      RECT 6.095 2.540 6.605 9.140 ;
      RECT 7.675 2.540 8.185 9.140 ;
      RECT 8.465 2.540 8.975 9.140 ;
      RECT 2.145 2.540 2.655 10.640 ;
      RECT 3.725 2.540 4.235 10.640 ;
      RECT 5.305 2.540 5.815 10.640 ;
      RECT 6.885 2.540 7.395 10.640 ;
    LAYER met2 ;
      RECT 2.540 1.340 7.790 2.240 ;
      RECT 1.355 2.540 1.865 9.140 ;
      RECT 2.935 2.540 3.445 9.140 ;
      RECT 4.515 2.540 5.025 9.140 ;
      RECT 6.095 2.540 6.605 9.140 ;
      RECT 7.675 2.540 8.185 9.140 ;
      RECT 8.465 2.540 8.975 9.140 ;
      RECT 2.145 2.540 2.655 10.640 ;
      RECT 3.725 2.540 4.235 10.640 ;
      RECT 5.305 2.540 5.815 10.640 ;
      RECT 6.885 2.540 7.395 10.640 ;
    LAYER met3 ;
      RECT 1.355 8.140 8.975 9.140 ;
      RECT 1.355 9.640 8.975 10.640 ;
  END
END pmos_w5_l0p5_f7

END LIBRARY
