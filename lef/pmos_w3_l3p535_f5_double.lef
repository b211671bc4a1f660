# pmos_w3_l3p535_f5_double, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w3_l3p535_f5_double
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w3_l3p535_f5_double 0 0 ;
  SIZE 35.175 BY 10.000 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.430 5.230 32.745 6.230 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.680 2.430 25.490 3.330 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.430 3.730 32.745 4.730 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.420 1.420 33.755 1.830 ;
      LAYER met1 ;
        RECT 1.420 8.170 33.755 8.580 ;
      LAYER met1 ;
        RECT 1.420 1.830 1.830 8.170 ;
      LAYER met1 ;
        RECT 33.345 1.830 33.755 8.170 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 34.995 0.590 ;
      LAYER met1 ;
        RECT 0.180 9.410 34.995 9.820 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 9.410 ;
      LAYER met1 ;
        RECT 34.585 0.590 34.995 9.410 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 9.850 3.000 25.320 3.330 ;
      RECT 4.115 3.000 6.195 3.330 ;
      RECT 4.115 3.330 4.285 6.650 ;
      RECT 7.940 3.610 8.110 6.650 ;
      RECT 11.765 3.610 11.935 6.650 ;
      RECT 15.590 3.610 15.760 6.650 ;
      RECT 19.415 3.610 19.585 6.650 ;
      RECT 23.240 3.610 23.410 6.650 ;
      RECT 27.065 3.610 27.235 6.650 ;
      RECT 28.975 3.000 31.060 3.330 ;
      RECT 30.890 3.330 31.060 6.650 ;
      RECT 1.420 1.420 33.755 1.830 ;
      RECT 1.420 1.830 1.830 7.030 ;
      RECT 33.345 1.830 33.755 7.030 ;
      RECT 1.420 7.030 33.755 7.440 ;
      RECT 1.420 7.440 1.830 8.170 ;
      RECT 33.345 7.440 33.755 8.170 ;
      RECT 1.420 8.170 33.755 8.580 ;
      RECT 0.180 0.180 34.995 0.590 ;
      RECT 0.180 0.590 0.590 9.410 ;
      RECT 34.585 0.590 34.995 9.410 ;
      RECT 0.180 9.410 34.995 9.820 ;
    LAYER met1 ;
      RECT 9.680 2.430 25.490 3.330 ;
      RECT 2.430 3.630 5.970 6.630 ;
      RECT 6.255 3.630 9.795 6.630 ;
      RECT 10.080 3.630 13.620 6.630 ;
      RECT 13.905 3.630 17.445 6.630 ;
      RECT 17.730 3.630 21.270 6.630 ;
      RECT 21.555 3.630 25.095 6.630 ;
      RECT 25.380 3.630 28.920 6.630 ;
      RECT 29.205 3.630 32.745 6.630 ;
    LAYER met2 ;
      RECT 9.680 2.430 25.490 3.330 ;
      RECT 2.430 3.630 5.970 6.630 ;
      RECT 6.255 3.630 9.795 6.630 ;
      RECT 10.080 3.630 13.620 6.630 ;
      RECT 13.905 3.630 17.445 6.630 ;
      RECT 17.730 3.630 21.270 6.630 ;
      RECT 21.555 3.630 25.095 6.630 ;
      RECT 25.380 3.630 28.920 6.630 ;
      RECT 29.205 3.630 32.745 6.630 ;
    LAYER met3 ;
      RECT 2.430 3.730 32.745 4.730 ;
      RECT 2.430 5.230 32.745 6.230 ;
  END
END pmos_w3_l3p535_f5_double

END LIBRARY
