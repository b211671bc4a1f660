# parray_w2_l0p5_abba_rows2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO parray_w2_l0p5_abba_rows2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN parray_w2_l0p5_abba_rows2 0 0 ;
  SIZE 8.855 BY 10.290 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.250 4.140 7.500 5.140 ;
    END
  END D
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.250 5.640 7.500 6.640 ;
    END
  END E
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.340 1.340 6.315 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.250 2.640 7.500 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 8.525 0.740 ;
      LAYER met1 ;
        RECT 0.330 9.550 8.525 9.960 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 9.550 ;
      LAYER met1 ;
        RECT 8.115 0.740 8.525 9.550 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 3.605 1.910 6.145 2.240 ;
      RECT 2.420 1.910 2.985 2.240 ;
      RECT 2.420 2.240 2.590 4.560 ;
      RECT 3.210 2.520 3.380 4.560 ;
      RECT 4.000 2.520 4.170 4.560 ;
      RECT 4.790 2.520 4.960 4.560 ;
      RECT 5.580 2.520 5.750 4.560 ;
      RECT 6.370 2.520 6.540 4.560 ;
      RECT 6.765 1.910 7.330 2.240 ;
      RECT 7.160 2.240 7.330 4.560 ;
      RECT 3.210 5.730 3.380 7.770 ;
      RECT 4.000 5.730 4.170 7.770 ;
      RECT 4.790 5.730 4.960 7.770 ;
      RECT 5.580 5.730 5.750 7.770 ;
      RECT 6.370 5.730 6.540 7.770 ;
      RECT 2.420 5.730 2.590 8.050 ;
      RECT 2.420 8.050 2.985 8.380 ;
      RECT 3.605 8.050 6.145 8.380 ;
      RECT 7.160 5.730 7.330 8.050 ;
      RECT 6.765 8.050 7.330 8.380 ;
      RECT 0.330 0.330 8.525 0.740 ;
      RECT 0.330 0.740 0.740 4.940 ;
      RECT 8.115 0.740 8.525 4.940 ;
      RECT 0.330 4.940 8.525 5.350 ;
      RECT 0.330 5.350 0.740 9.550 ;
      RECT 8.115 5.350 8.525 9.550 ;
      RECT 0.330 9.550 8.525 9.960 ;
    LAYER met1 ;
      RECT 2.250 2.540 2.760 7.750 ;
      RECT 3.040 2.540 3.550 7.750 ;
      RECT 3.830 2.540 4.340 7.750 ;
      RECT 4.620 2.540 5.130 7.750 ;
      RECT 5.410 2.540 5.920 7.750 ;
      RECT 6.200 2.540 6.710 7.750 ;
      RECT 6.990 2.540 7.500 7.750 ;
      RECT 1.340 1.340 6.315 2.240 ;
      RECT 1.340 2.240 1.850 8.050 ;
      RECT 1.340 8.050 6.315 8.950 ;
    LAYER met2 ;
      RECT 2.250 2.540 2.760 7.750 ;
      RECT 3.040 2.540 3.550 7.750 ;
      RECT 3.830 2.540 4.340 7.750 ;
      RECT 4.620 2.540 5.130 7.750 ;
      RECT 5.410 2.540 5.920 7.750 ;
      RECT 6.200 2.540 6.710 7.750 ;
      RECT 6.990 2.540 7.500 7.750 ;
      RECT 1.340 1.340 6.315 2.240 ;
      RECT 1.340 2.240 1.850 8.050 ;
      RECT 1.340 8.050 6.315 8.950 ;
    LAYER met3 ;
      RECT 2.250 2.640 7.500 3.640 ;
      RECT 2.250 4.140 7.500 5.140 ;
      RECT 2.250 5.640 7.500 6.640 ;
      RECT 1.340 2.240 1.850 8.050 ;
      RECT 1.340 8.050 6.315 8.950 ;
  END
END parray_w2_l0p5_abba_rows2

END LIBRARY
