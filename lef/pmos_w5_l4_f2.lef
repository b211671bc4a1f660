# pmos_w5_l4_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w5_l4_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w5_l4_f2 0 0 ;
  SIZE 23.850 BY 9.820 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.340 4.140 22.510 5.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.525 1.340 14.325 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.340 2.640 22.510 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 23.520 0.740 ;
      LAYER met1 ;
        RECT 0.330 9.080 23.520 9.490 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 9.080 ;
      LAYER met1 ;
        RECT 23.110 0.740 23.520 9.080 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 9.695 1.910 14.155 2.240 ;
      RECT 3.260 1.910 5.575 2.240 ;
      RECT 3.260 2.240 3.430 7.560 ;
      RECT 7.550 2.520 7.720 7.560 ;
      RECT 11.840 2.520 12.010 7.560 ;
      RECT 16.130 2.520 16.300 7.560 ;
      RECT 18.275 1.910 20.590 2.240 ;
      RECT 20.420 2.240 20.590 7.560 ;
      RECT 0.330 0.330 23.520 0.740 ;
      RECT 0.330 0.740 0.740 7.940 ;
      RECT 23.110 0.740 23.520 7.940 ;
      RECT 0.330 7.940 23.520 8.350 ;
      RECT 0.330 8.350 0.740 9.080 ;
      RECT 23.110 8.350 23.520 9.080 ;
      RECT 0.330 9.080 23.520 9.490 ;
    LAYER met1 ;
      RECT 9.525 1.340 14.325 2.240 ;
      RECT 1.340 2.540 5.350 7.540 ;
      RECT 5.630 2.540 9.640 7.540 ;
      RECT 9.920 2.540 13.930 7.540 ;
      RECT 14.210 2.540 18.220 7.540 ;
      RECT 18.500 2.540 22.510 7.540 ;
    LAYER met2 ;
      RECT 9.525 1.340 14.325 2.240 ;
      RECT 1.340 2.540 5.350 7.540 ;
      RECT 5.630 2.540 9.640 7.540 ;
      RECT 9.920 2.540 13.930 7.540 ;
      RECT 14.210 2.540 18.220 7.540 ;
      RECT 18.500 2.540 22.510 7.540 ;
    LAYER met3 ;
      RECT 1.340 2.640 22.510 3.640 ;
      RECT 1.340 4.140 22.510 5.140 ;
  END
END pmos_w5_l4_f2

END LIBRARY
