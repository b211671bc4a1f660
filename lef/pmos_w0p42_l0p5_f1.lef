# pmos_w0p42_l0p5_f1, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w0p42_l0p5_f1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w0p42_l0p5_f1 0 0 ;
  SIZE 5.590 BY 6.480 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 4.140 4.235 5.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.540 1.340 3.050 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 2.640 4.235 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 5.260 0.740 ;
      LAYER met1 ;
        RECT 0.330 5.740 5.260 6.150 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 5.740 ;
      LAYER met1 ;
        RECT 4.850 0.740 5.260 5.740 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.710 1.910 2.880 2.240 ;
      RECT 1.525 1.910 2.090 2.240 ;
      RECT 1.525 2.240 1.695 2.980 ;
      RECT 2.315 2.520 2.485 2.980 ;
      RECT 3.105 2.520 3.275 2.980 ;
      RECT 3.500 1.910 4.065 2.240 ;
      RECT 3.895 2.240 4.065 2.980 ;
      RECT 0.330 0.330 5.260 0.740 ;
      RECT 0.330 0.740 0.740 3.360 ;
      RECT 4.850 0.740 5.260 3.360 ;
      RECT 0.330 3.360 5.260 3.770 ;
      RECT 0.330 3.770 0.740 5.740 ;
      RECT 4.850 3.770 5.260 5.740 ;
      RECT 0.330 5.740 5.260 6.150 ;
    LAYER met1 ;
      RECT 2.540 1.340 3.050 2.240 ;
      RECT 1.355 2.540 1.865 3.640 ;
      RECT 2.935 2.540 3.445 3.640 ;
      RECT 3.725 2.540 4.235 3.640 ;
      RECT 2.145 2.540 2.655 5.140 ;
    LAYER met2 ;
      RECT 2.540 1.340 3.050 2.240 ;
      RECT 1.355 2.540 1.865 3.640 ;
      RECT 2.935 2.540 3.445 3.640 ;
      RECT 3.725 2.540 4.235 3.640 ;
      RECT 2.145 2.540 2.655 5.140 ;
    LAYER met3 ;
      RECT 1.355 2.640 4.235 3.640 ;
      RECT 1.355 4.140 4.235 5.140 ;
  END
END pmos_w0p42_l0p5_f1

END LIBRARY
