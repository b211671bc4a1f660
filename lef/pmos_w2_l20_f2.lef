# pmos_w2_l20_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w2_l20_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w2_l20_f2 0 0 ;
  SIZE 103.850 BY 6.820 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.340 4.140 102.510 5.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 41.525 1.340 62.325 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.340 2.640 102.510 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 103.520 0.740 ;
      LAYER met1 ;
        RECT 0.330 6.080 103.520 6.490 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 6.080 ;
      LAYER met1 ;
        RECT 103.110 0.740 103.520 6.080 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 41.695 1.910 62.155 2.240 ;
      RECT 11.260 1.910 21.575 2.240 ;
      RECT 11.260 2.240 11.430 4.560 ;
      RECT 31.550 2.520 31.720 4.560 ;
      RECT 51.840 2.520 52.010 4.560 ;
      RECT 72.130 2.520 72.300 4.560 ;
      RECT 82.275 1.910 92.590 2.240 ;
      RECT 92.420 2.240 92.590 4.560 ;
      RECT 0.330 0.330 103.520 0.740 ;
      RECT 0.330 0.740 0.740 4.940 ;
      RECT 103.110 0.740 103.520 4.940 ;
      RECT 0.330 4.940 103.520 5.350 ;
      RECT 0.330 5.350 0.740 6.080 ;
      RECT 103.110 5.350 103.520 6.080 ;
      RECT 0.330 6.080 103.520 6.490 ;
    LAYER met1 ;
      RECT 41.525 1.340 62.325 2.240 ;
      RECT 1.340 2.540 21.350 4.540 ;
      RECT 21.630 2.540 41.640 4.540 ;
      RECT 62.210 2.540 82.220 4.540 ;
      RECT 82.500 2.540 102.510 4.540 ;
      RECT 41.920 2.540 61.930 5.140 ;
    LAYER met2 ;
      RECT 41.525 1.340 62.325 2.240 ;
      RECT 1.340 2.540 21.350 4.540 ;
      RECT 21.630 2.540 41.640 4.540 ;
      RECT 62.210 2.540 82.220 4.540 ;
      RECT 82.500 2.540 102.510 4.540 ;
      RECT 41.920 2.540 61.930 5.140 ;
    LAYER met3 ;
      RECT 1.340 2.640 102.510 3.640 ;
      RECT 1.340 4.140 102.510 5.140 ;
  END
END pmos_w2_l20_f2

END LIBRARY
