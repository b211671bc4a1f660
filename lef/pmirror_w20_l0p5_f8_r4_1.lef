# pmirror_w20_l0p5_f8_r4_1, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmirror_w20_l0p5_f8_r4_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmirror_w20_l0p5_f8_r4_1 0 0 ;
  SIZE 14.880 BY 27.000 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.445 7.110 12.435 8.215 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.445 5.610 12.435 6.610 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.630 2.430 11.250 3.330 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.445 3.730 12.435 5.110 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.420 1.420 13.460 1.830 ;
      LAYER met1 ;
        RECT 1.420 25.170 13.460 25.580 ;
      LAYER met1 ;
        RECT 1.420 1.830 1.830 25.170 ;
      LAYER met1 ;
        RECT 13.050 1.830 13.460 25.170 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 14.700 0.590 ;
      LAYER met1 ;
        RECT 0.180 26.410 14.700 26.820 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 26.410 ;
      LAYER met1 ;
        RECT 14.290 0.590 14.700 26.410 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 3.800 3.000 11.080 3.330 ;
      RECT 2.615 3.000 3.180 3.330 ;
      RECT 2.615 3.330 2.785 23.650 ;
      RECT 3.405 3.610 3.575 23.650 ;
      RECT 4.195 3.610 4.365 23.650 ;
      RECT 4.985 3.610 5.155 23.650 ;
      RECT 5.775 3.610 5.945 23.650 ;
      RECT 6.565 3.610 6.735 23.650 ;
      RECT 7.355 3.610 7.525 23.650 ;
      RECT 8.145 3.610 8.315 23.650 ;
      RECT 8.935 3.610 9.105 23.650 ;
      RECT 9.725 3.610 9.895 23.650 ;
      RECT 10.515 3.610 10.685 23.650 ;
      RECT 11.305 3.610 11.475 23.650 ;
      RECT 11.700 3.000 12.265 3.330 ;
      RECT 12.095 3.330 12.265 23.650 ;
      RECT 1.420 1.420 13.460 1.830 ;
      RECT 1.420 1.830 1.830 24.030 ;
      RECT 13.050 1.830 13.460 24.030 ;
      RECT 1.420 24.030 13.460 24.440 ;
      RECT 1.420 24.440 1.830 25.170 ;
      RECT 13.050 24.440 13.460 25.170 ;
      RECT 1.420 25.170 13.460 25.580 ;
      RECT 0.180 0.180 14.700 0.590 ;
      RECT 0.180 0.590 0.590 26.410 ;
      RECT 14.290 0.590 14.700 26.410 ;
      RECT 0.180 26.410 14.700 26.820 ;
    LAYER met1 ;
      RECT 3.630 2.430 11.250 3.330 ;
      RECT 2.445 3.630 2.955 23.630 ;
      RECT 3.235 3.630 3.745 23.630 ;
      RECT 4.025 3.630 4.535 23.630 ;
      RECT 4.815 3.630 5.325 23.630 ;
      RECT 5.605 3.630 6.115 23.630 ;
      RECT 6.395 3.630 6.905 23.630 ;
      RECT 7.185 3.630 7.695 23.630 ;
      RECT 7.975 3.630 8.485 23.630 ;
      RECT 8.765 3.630 9.275 23.630 ;
      RECT 9.555 3.630 10.065 23.630 ;
      RECT 10.345 3.630 10.855 23.630 ;
      RECT 11.135 3.630 11.645 23.630 ;
      RECT 11.925 3.630 12.435 23.630 ;
    LAYER met2 ;
      RECT 3.630 2.430 11.250 3.330 ;
      RECT 2.445 3.630 2.955 23.630 ;
      RECT 3.235 3.630 3.745 23.630 ;
      RECT 4.025 3.630 4.535 23.630 ;
      RECT 4.815 3.630 5.325 23.630 ;
      RECT 5.605 3.630 6.115 23.630 ;
      RECT 6.395 3.630 6.905 23.630 ;
      RECT 7.185 3.630 7.695 23.630 ;
      RECT 7.975 3.630 8.485 23.630 ;
      RECT 8.765 3.630 9.275 23.630 ;
      RECT 9.555 3.630 10.065 23.630 ;
      RECT 10.345 3.630 10.855 23.630 ;
      RECT 11.135 3.630 11.645 23.630 ;
      RECT 11.925 3.630 12.435 23.630 ;
    LAYER met3 ;
      RECT 2.445 3.730 12.435 5.110 ;
      RECT 2.445 5.610 12.435 6.610 ;
      RECT 2.445 7.110 12.435 8.215 ;
  END
END pmirror_w20_l0p5_f8_r4_1

END LIBRARY
