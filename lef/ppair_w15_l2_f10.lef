# ppair_w15_l2_f10, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ppair_w15_l2_f10
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ppair_w15_l2_f10 0 0 ;
  SIZE 38.070 BY 37.560 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 34.230 14.680 35.230 22.880 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 35.730 13.180 36.730 24.380 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 18.080 2.340 18.480 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.340 19.080 2.340 19.480 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 32.730 16.180 33.730 21.380 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 37.740 0.740 ;
      LAYER met1 ;
        RECT 0.330 36.820 37.740 37.230 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 36.820 ;
      LAYER met1 ;
        RECT 37.330 0.740 37.740 36.820 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 6.050 2.260 6.220 17.300 ;
      RECT 8.340 2.260 8.510 17.300 ;
      RECT 10.630 2.260 10.800 17.300 ;
      RECT 12.920 2.260 13.090 17.300 ;
      RECT 15.210 2.260 15.380 17.300 ;
      RECT 17.500 2.260 17.670 17.300 ;
      RECT 19.790 2.260 19.960 17.300 ;
      RECT 22.080 2.260 22.250 17.300 ;
      RECT 24.370 2.260 24.540 17.300 ;
      RECT 26.660 2.260 26.830 17.300 ;
      RECT 28.950 2.260 29.120 17.300 ;
      RECT 3.760 2.260 3.930 17.580 ;
      RECT 3.760 17.580 5.075 17.910 ;
      RECT 7.115 17.580 7.445 17.910 ;
      RECT 9.405 17.580 9.735 17.910 ;
      RECT 11.695 17.580 12.025 17.910 ;
      RECT 13.985 17.580 14.315 17.910 ;
      RECT 16.275 17.580 16.605 17.910 ;
      RECT 18.565 17.580 18.895 17.910 ;
      RECT 20.855 17.580 21.185 17.910 ;
      RECT 23.145 17.580 23.475 17.910 ;
      RECT 25.435 17.580 25.765 17.910 ;
      RECT 27.725 17.580 28.055 17.910 ;
      RECT 31.240 2.260 31.410 17.580 ;
      RECT 30.095 17.580 31.410 17.910 ;
      RECT 7.115 19.650 7.445 19.980 ;
      RECT 9.405 19.650 9.735 19.980 ;
      RECT 11.695 19.650 12.025 19.980 ;
      RECT 13.985 19.650 14.315 19.980 ;
      RECT 16.275 19.650 16.605 19.980 ;
      RECT 18.565 19.650 18.895 19.980 ;
      RECT 20.855 19.650 21.185 19.980 ;
      RECT 23.145 19.650 23.475 19.980 ;
      RECT 25.435 19.650 25.765 19.980 ;
      RECT 27.725 19.650 28.055 19.980 ;
      RECT 3.760 19.650 5.075 19.980 ;
      RECT 3.760 19.980 3.930 35.300 ;
      RECT 6.050 20.260 6.220 35.300 ;
      RECT 8.340 20.260 8.510 35.300 ;
      RECT 10.630 20.260 10.800 35.300 ;
      RECT 12.920 20.260 13.090 35.300 ;
      RECT 15.210 20.260 15.380 35.300 ;
      RECT 17.500 20.260 17.670 35.300 ;
      RECT 19.790 20.260 19.960 35.300 ;
      RECT 22.080 20.260 22.250 35.300 ;
      RECT 24.370 20.260 24.540 35.300 ;
      RECT 26.660 20.260 26.830 35.300 ;
      RECT 28.950 20.260 29.120 35.300 ;
      RECT 30.095 19.650 31.410 19.980 ;
      RECT 31.240 19.980 31.410 35.300 ;
      RECT 0.330 0.330 37.740 0.740 ;
      RECT 0.330 0.740 0.740 1.470 ;
      RECT 37.330 0.740 37.740 1.470 ;
      RECT 0.330 1.470 37.740 1.880 ;
      RECT 0.330 1.880 0.740 18.575 ;
      RECT 37.330 1.880 37.740 18.575 ;
      RECT 0.330 18.575 37.740 18.985 ;
      RECT 0.330 18.985 0.740 35.680 ;
      RECT 37.330 18.985 37.740 35.680 ;
      RECT 0.330 35.680 37.740 36.090 ;
      RECT 0.330 36.090 0.740 36.820 ;
      RECT 37.330 36.090 37.740 36.820 ;
      RECT 0.330 36.820 37.740 37.230 ;
    LAYER met1 ;
      RECT 2.840 2.280 4.850 17.280 ;
      RECT 5.130 2.280 7.140 17.280 ;
      RECT 7.420 2.280 9.430 17.280 ;
      RECT 9.710 2.280 11.720 17.280 ;
      RECT 12.000 2.280 14.010 17.280 ;
      RECT 14.290 2.280 16.300 17.280 ;
      RECT 16.580 2.280 18.590 17.280 ;
      RECT 18.870 2.280 20.880 17.280 ;
      RECT 21.160 2.280 23.170 17.280 ;
      RECT 23.450 2.280 25.460 17.280 ;
      RECT 25.740 2.280 27.750 17.280 ;
      RECT 28.030 2.280 30.040 17.280 ;
      RECT 30.320 2.280 32.330 17.280 ;
      RECT 9.405 17.580 9.735 17.910 ;
      RECT 11.695 17.580 12.025 17.910 ;
      RECT 18.565 17.580 18.895 17.910 ;
      RECT 20.855 17.580 21.185 17.910 ;
      RECT 27.725 17.580 28.055 17.910 ;
      RECT 7.115 19.650 7.445 19.980 ;
      RECT 13.985 19.650 14.315 19.980 ;
      RECT 16.275 19.650 16.605 19.980 ;
      RECT 23.145 19.650 23.475 19.980 ;
      RECT 25.435 19.650 25.765 19.980 ;
      RECT 7.115 17.580 7.445 17.910 ;
      RECT 13.985 17.580 14.315 17.910 ;
      RECT 16.275 17.580 16.605 17.910 ;
      RECT 23.145 17.580 23.475 17.910 ;
      RECT 25.435 17.580 25.765 17.910 ;
      RECT 7.135 17.910 7.425 18.080 ;
      RECT 14.005 17.910 14.295 18.080 ;
      RECT 16.295 17.910 16.585 18.080 ;
      RECT 23.165 17.910 23.455 18.080 ;
      RECT 25.455 17.910 25.745 18.080 ;
      RECT 2.340 18.080 32.330 18.480 ;
      RECT 9.425 18.480 9.715 19.650 ;
      RECT 11.715 18.480 12.005 19.650 ;
      RECT 18.585 18.480 18.875 19.650 ;
      RECT 20.875 18.480 21.165 19.650 ;
      RECT 27.745 18.480 28.035 19.650 ;
      RECT 9.405 19.650 9.735 19.980 ;
      RECT 11.695 19.650 12.025 19.980 ;
      RECT 18.565 19.650 18.895 19.980 ;
      RECT 20.855 19.650 21.185 19.980 ;
      RECT 27.725 19.650 28.055 19.980 ;
      RECT 2.840 20.280 4.850 35.280 ;
      RECT 5.130 20.280 7.140 35.280 ;
      RECT 7.420 20.280 9.430 35.280 ;
      RECT 9.710 20.280 11.720 35.280 ;
      RECT 12.000 20.280 14.010 35.280 ;
      RECT 14.290 20.280 16.300 35.280 ;
      RECT 16.580 20.280 18.590 35.280 ;
      RECT 18.870 20.280 20.880 35.280 ;
      RECT 21.160 20.280 23.170 35.280 ;
      RECT 23.450 20.280 25.460 35.280 ;
      RECT 25.740 20.280 27.750 35.280 ;
      RECT 28.030 20.280 30.040 35.280 ;
      RECT 30.320 20.280 32.330 35.280 ;
    LAYER met2 ;
      RECT 2.840 2.280 4.850 17.280 ;
      RECT 5.130 2.280 7.140 17.280 ;
      RECT 7.420 2.280 9.430 17.280 ;
      RECT 9.710 2.280 11.720 17.280 ;
      RECT 12.000 2.280 14.010 17.280 ;
      RECT 14.290 2.280 16.300 17.280 ;
      RECT 16.580 2.280 18.590 17.280 ;
      RECT 18.870 2.280 20.880 17.280 ;
      RECT 21.160 2.280 23.170 17.280 ;
      RECT 23.450 2.280 25.460 17.280 ;
      RECT 25.740 2.280 27.750 17.280 ;
      RECT 28.030 2.280 30.040 17.280 ;
      RECT 30.320 2.280 32.330 17.280 ;
      RECT 9.405 17.580 9.735 17.910 ;
      RECT 11.695 17.580 12.025 17.910 ;
      RECT 18.565 17.580 18.895 17.910 ;
      RECT 20.855 17.580 21.185 17.910 ;
      RECT 27.725 17.580 28.055 17.910 ;
      RECT 9.425 17.910 9.715 19.080 ;
      RECT 11.715 17.910 12.005 19.080 ;
      RECT 18.585 17.910 18.875 19.080 ;
      RECT 20.875 17.910 21.165 19.080 ;
      RECT 27.745 17.910 28.035 19.080 ;
      RECT 2.340 19.080 32.330 19.480 ;
      RECT 7.135 19.480 7.425 19.650 ;
      RECT 14.005 19.480 14.295 19.650 ;
      RECT 16.295 19.480 16.585 19.650 ;
      RECT 23.165 19.480 23.455 19.650 ;
      RECT 25.455 19.480 25.745 19.650 ;
      RECT 7.115 19.650 7.445 19.980 ;
      RECT 13.985 19.650 14.315 19.980 ;
      RECT 16.275 19.650 16.605 19.980 ;
      RECT 23.145 19.650 23.475 19.980 ;
      RECT 25.435 19.650 25.765 19.980 ;
      RECT 2.840 20.280 4.850 35.280 ;
      RECT 5.130 20.280 7.140 35.280 ;
      RECT 7.420 20.280 9.430 35.280 ;
      RECT 9.710 20.280 11.720 35.280 ;
      RECT 12.000 20.280 14.010 35.280 ;
      RECT 14.290 20.280 16.300 35.280 ;
      RECT 16.580 20.280 18.590 35.280 ;
      RECT 18.870 20.280 20.880 35.280 ;
      RECT 21.160 20.280 23.170 35.280 ;
      RECT 23.450 20.280 25.460 35.280 ;
      RECT 25.740 20.280 27.750 35.280 ;
      RECT 28.030 20.280 30.040 35.280 ;
      RECT 30.320 20.280 32.330 35.280 ;
    LAYER met3 ;
      RECT 2.840 13.180 36.730 14.180 ;
      RECT 2.840 14.680 36.730 15.680 ;
      RECT 2.840 16.180 36.730 17.180 ;
      RECT 2.840 20.380 36.730 21.380 ;
      RECT 2.840 21.880 36.730 22.880 ;
      RECT 2.840 23.380 36.730 24.380 ;
  END
END ppair_w15_l2_f10

END LIBRARY
