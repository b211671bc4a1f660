# pmirror_w20_l0p5_f8_r4_1, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmirror_w20_l0p5_f8_r4_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmirror_w20_l0p5_f8_r4_1 0 0 ;
  SIZE 14.770 BY 26.890 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 7.055 12.380 8.160 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 5.555 12.380 6.555 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.575 2.375 11.195 3.275 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 3.675 12.380 5.055 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.365 1.365 13.405 1.775 ;
      LAYER met1 ;
        RECT 1.365 25.115 13.405 25.525 ;
      LAYER met1 ;
        RECT 1.365 1.775 1.775 25.115 ;
      LAYER met1 ;
        RECT 12.995 1.775 13.405 25.115 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 14.645 0.535 ;
      LAYER met1 ;
        RECT 0.125 26.355 14.645 26.765 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 26.355 ;
      LAYER met1 ;
        RECT 14.235 0.535 14.645 26.355 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 3.745 2.945 11.025 3.275 ;
      RECT 2.560 2.945 3.125 3.275 ;
      RECT 2.560 3.275 2.730 23.595 ;
      RECT 3.350 3.555 3.520 23.595 ;
      RECT 4.140 3.555 4.310 23.595 ;
      RECT 4.930 3.555 5.100 23.595 ;
      RECT 5.720 3.555 5.890 23.595 ;
      RECT 6.510 3.555 6.680 23.595 ;
      RECT 7.300 3.555 7.470 23.595 ;
      RECT 8.090 3.555 8.260 23.595 ;
      RECT 8.880 3.555 9.050 23.595 ;
      RECT 9.670 3.555 9.840 23.595 ;
      RECT 10.460 3.555 10.630 23.595 ;
      RECT 11.250 3.555 11.420 23.595 ;
      RECT 11.645 2.945 12.210 3.275 ;
      RECT 12.040 3.275 12.210 23.595 ;
      RECT 1.365 1.365 13.405 1.775 ;
      RECT 1.365 1.775 1.775 23.975 ;
      RECT 12.995 1.775 13.405 23.975 ;
      RECT 1.365 23.975 13.405 24.385 ;
      RECT 1.365 24.385 1.775 25.115 ;
      RECT 12.995 24.385 13.405 25.115 ;
      RECT 1.365 25.115 13.405 25.525 ;
      RECT 0.125 0.125 14.645 0.535 ;
      RECT 0.125 0.535 0.535 26.355 ;
      RECT 14.235 0.535 14.645 26.355 ;
      RECT 0.125 26.355 14.645 26.765 ;
    LAYER met1 ;
      RECT 3.575 2.375 11.195 3.275 ;
      RECT 2.390 3.575 2.900 23.575 ;
      RECT 3.180 3.575 3.690 23.575 ;
      RECT 3.970 3.575 4.480 23.575 ;
      RECT 4.760 3.575 5.270 23.575 ;
      RECT 5.550 3.575 6.060 23.575 ;
      RECT 6.340 3.575 6.850 23.575 ;
      RECT 7.130 3.575 7.640 23.575 ;
      RECT 7.920 3.575 8.430 23.575 ;
      RECT 8.710 3.575 9.220 23.575 ;
      RECT 9.500 3.575 10.010 23.575 ;
      RECT 10.290 3.575 10.800 23.575 ;
      RECT 11.080 3.575 11.590 23.575 ;
      RECT 11.870 3.575 12.380 23.575 ;
    LAYER met2 ;
      RECT 3.575 2.375 11.195 3.275 ;
      RECT 2.390 3.575 2.900 23.575 ;
      RECT 3.180 3.575 3.690 23.575 ;
      RECT 3.970 3.575 4.480 23.575 ;
      RECT 4.760 3.575 5.270 23.575 ;
      RECT 5.550 3.575 6.060 23.575 ;
      RECT 6.340 3.575 6.850 23.575 ;
      RECT 7.130 3.575 7.640 23.575 ;
      RECT 7.920 3.575 8.430 23.575 ;
      RECT 8.710 3.575 9.220 23.575 ;
      RECT 9.500 3.575 10.010 23.575 ;
      RECT 10.290 3.575 10.800 23.575 ;
      RECT 11.080 3.575 11.590 23.575 ;
      RECT 11.870 3.575 12.380 23.575 ;
    LAYER met3 ;
      RECT 2.390 3.675 12.380 5.055 ;
      RECT 2.390 5.555 12.380 6.555 ;
      RECT 2.390 7.055 12.380 8.160 ;
  END
END pmirror_w20_l0p5_f8_r4_1

END LIBRARY
