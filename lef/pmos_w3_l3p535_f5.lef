# pmos_w3_l3p535_f5, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w3_l3p535_f5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w3_l3p535_f5 0 0 ;
  SIZE 32.995 BY 7.820 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.340 4.140 31.655 5.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.590 1.340 24.400 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.340 2.640 31.655 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 32.665 0.740 ;
      LAYER met1 ;
        RECT 0.330 7.080 32.665 7.490 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 7.080 ;
      LAYER met1 ;
        RECT 32.255 0.740 32.665 7.080 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 8.760 1.910 24.230 2.240 ;
      RECT 3.025 1.910 5.105 2.240 ;
      RECT 3.025 2.240 3.195 5.560 ;
      RECT 6.850 2.520 7.020 5.560 ;
      RECT 10.675 2.520 10.845 5.560 ;
      RECT 14.500 2.520 14.670 5.560 ;
      RECT 18.325 2.520 18.495 5.560 ;
      RECT 22.150 2.520 22.320 5.560 ;
      RECT 25.975 2.520 26.145 5.560 ;
      RECT 27.885 1.910 29.970 2.240 ;
      RECT 29.800 2.240 29.970 5.560 ;
      RECT 0.330 0.330 32.665 0.740 ;
      RECT 0.330 0.740 0.740 5.940 ;
      RECT 32.255 0.740 32.665 5.940 ;
      RECT 0.330 5.940 32.665 6.350 ;
      RECT 0.330 6.350 0.740 7.080 ;
      RECT 32.255 6.350 32.665 7.080 ;
      RECT 0.330 7.080 32.665 7.490 ;
    LAYER met1 ;
      RECT 8.590 1.340 24.400 2.240 ;
      RECT 1.340 2.540 4.880 5.540 ;
      RECT 5.165 2.540 8.705 5.540 ;
      RECT 8.990 2.540 12.530 5.540 ;
      RECT 12.815 2.540 16.355 5.540 ;
      RECT 16.640 2.540 20.180 5.540 ;
      RECT 20.465 2.540 24.005 5.540 ;
      RECT 24.290 2.540 27.830 5.540 ;
      RECT 28.115 2.540 31.655 5.540 ;
    LAYER met2 ;
      RECT 8.590 1.340 24.400 2.240 ;
      RECT 1.340 2.540 4.880 5.540 ;
      RECT 5.165 2.540 8.705 5.540 ;
      RECT 8.990 2.540 12.530 5.540 ;
      RECT 12.815 2.540 16.355 5.540 ;
      RECT 16.640 2.540 20.180 5.540 ;
      RECT 20.465 2.540 24.005 5.540 ;
      RECT 24.290 2.540 27.830 5.540 ;
      RECT 28.115 2.540 31.655 5.540 ;
    LAYER met3 ;
      RECT 1.340 2.640 31.655 3.640 ;
      RECT 1.340 4.140 31.655 5.140 ;
  END
END pmos_w3_l3p535_f5

END LIBRARY
