# ppair_w10_l1_f28, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ppair_w10_l1_f28
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ppair_w10_l1_f28 0 0 ;
  SIZE 48.290 BY 27.560 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 44.450 9.680 45.450 17.880 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 45.950 8.180 46.950 19.380 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 13.080 2.340 13.480 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.340 14.080 2.340 14.480 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 42.950 11.180 43.950 16.380 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 47.960 0.740 ;
      LAYER met1 ;
        RECT 0.330 26.820 47.960 27.230 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 26.820 ;
      LAYER met1 ;
        RECT 47.550 0.740 47.960 26.820 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 47.960 0.740 ;
      RECT 0.330 0.740 0.740 1.470 ;
      RECT 47.550 0.740 47.960 1.470 ;
      RECT 0.330 1.470 47.960 1.880 ;
      RECT 0.330 1.880 0.740 13.575 ;
      RECT 47.550 1.880 47.960 13.575 ;
      RECT 0.330 13.575 47.960 13.985 ;
      RECT 0.330 13.985 0.740 25.680 ;
      RECT 47.550 13.985 47.960 25.680 ;
      RECT 0.330 25.680 47.960 26.090 ;
      RECT 0.330 26.090 0.740 26.820 ;
      RECT 47.550 26.090 47.960 26.820 ;
      RECT 0.330 26.820 47.960 27.230 ;
      RECT 25.755 14.650 26.085 14.980 ;
      RECT 27.045 14.650 27.375 14.980 ;
      RECT 28.335 14.650 28.665 14.980 ;
      RECT 29.625 14.650 29.955 14.980 ;
      RECT 30.915 14.650 31.245 14.980 ;
      RECT 32.205 14.650 32.535 14.980 ;
      RECT 33.495 14.650 33.825 14.980 ;
      RECT 34.785 14.650 35.115 14.980 ;
      RECT 36.075 14.650 36.405 14.980 ;
      RECT 37.365 14.650 37.695 14.980 ;
      RECT 38.655 14.650 38.985 14.980 ;
      RECT 39.945 14.650 40.275 14.980 ;
      RECT 25.190 15.260 25.360 25.300 ;
      RECT 26.480 15.260 26.650 25.300 ;
      RECT 27.770 15.260 27.940 25.300 ;
      RECT 29.060 15.260 29.230 25.300 ;
      RECT 30.350 15.260 30.520 25.300 ;
      RECT 31.640 15.260 31.810 25.300 ;
      RECT 32.930 15.260 33.100 25.300 ;
      RECT 34.220 15.260 34.390 25.300 ;
      RECT 35.510 15.260 35.680 25.300 ;
      RECT 36.800 15.260 36.970 25.300 ;
      RECT 38.090 15.260 38.260 25.300 ;
      RECT 39.380 15.260 39.550 25.300 ;
      RECT 40.670 15.260 40.840 25.300 ;
      RECT 41.315 14.650 42.130 14.980 ;
      RECT 41.960 14.980 42.130 25.300 ;
      RECT 24.465 14.650 24.795 14.980 ;
      RECT 3.260 14.650 4.075 14.980 ;
      RECT 3.260 14.980 3.430 25.300 ;
      RECT 4.550 15.260 4.720 25.300 ;
      RECT 5.840 15.260 6.010 25.300 ;
      RECT 7.130 15.260 7.300 25.300 ;
      RECT 8.420 15.260 8.590 25.300 ;
      RECT 9.710 15.260 9.880 25.300 ;
      RECT 11.000 15.260 11.170 25.300 ;
      RECT 12.290 15.260 12.460 25.300 ;
      RECT 13.580 15.260 13.750 25.300 ;
      RECT 14.870 15.260 15.040 25.300 ;
      RECT 16.160 15.260 16.330 25.300 ;
      RECT 17.450 15.260 17.620 25.300 ;
      RECT 18.740 15.260 18.910 25.300 ;
      RECT 20.030 15.260 20.200 25.300 ;
      RECT 21.320 15.260 21.490 25.300 ;
      RECT 22.610 15.260 22.780 25.300 ;
      RECT 23.900 15.260 24.070 25.300 ;
      RECT 21.885 14.650 22.215 14.980 ;
      RECT 23.175 14.650 23.505 14.980 ;
      RECT 5.115 14.650 5.445 14.980 ;
      RECT 6.405 14.650 6.735 14.980 ;
      RECT 7.695 14.650 8.025 14.980 ;
      RECT 8.985 14.650 9.315 14.980 ;
      RECT 10.275 14.650 10.605 14.980 ;
      RECT 11.565 14.650 11.895 14.980 ;
      RECT 12.855 14.650 13.185 14.980 ;
      RECT 14.145 14.650 14.475 14.980 ;
      RECT 15.435 14.650 15.765 14.980 ;
      RECT 16.725 14.650 17.055 14.980 ;
      RECT 18.015 14.650 18.345 14.980 ;
      RECT 19.305 14.650 19.635 14.980 ;
      RECT 20.595 14.650 20.925 14.980 ;
      RECT 19.305 12.580 19.635 12.910 ;
      RECT 20.595 12.580 20.925 12.910 ;
      RECT 21.885 12.580 22.215 12.910 ;
      RECT 23.175 12.580 23.505 12.910 ;
      RECT 4.550 2.260 4.720 12.300 ;
      RECT 5.840 2.260 6.010 12.300 ;
      RECT 7.130 2.260 7.300 12.300 ;
      RECT 8.420 2.260 8.590 12.300 ;
      RECT 9.710 2.260 9.880 12.300 ;
      RECT 11.000 2.260 11.170 12.300 ;
      RECT 12.290 2.260 12.460 12.300 ;
      RECT 13.580 2.260 13.750 12.300 ;
      RECT 14.870 2.260 15.040 12.300 ;
      RECT 16.160 2.260 16.330 12.300 ;
      RECT 17.450 2.260 17.620 12.300 ;
      RECT 18.740 2.260 18.910 12.300 ;
      RECT 20.030 2.260 20.200 12.300 ;
      RECT 21.320 2.260 21.490 12.300 ;
      RECT 22.610 2.260 22.780 12.300 ;
      RECT 23.900 2.260 24.070 12.300 ;
      RECT 3.260 2.260 3.430 12.580 ;
      RECT 3.260 12.580 4.075 12.910 ;
      RECT 5.115 12.580 5.445 12.910 ;
      RECT 6.405 12.580 6.735 12.910 ;
      RECT 7.695 12.580 8.025 12.910 ;
      RECT 8.985 12.580 9.315 12.910 ;
      RECT 10.275 12.580 10.605 12.910 ;
      RECT 11.565 12.580 11.895 12.910 ;
      RECT 12.855 12.580 13.185 12.910 ;
      RECT 14.145 12.580 14.475 12.910 ;
      RECT 15.435 12.580 15.765 12.910 ;
      RECT 16.725 12.580 17.055 12.910 ;
      RECT 18.015 12.580 18.345 12.910 ;
      RECT 36.800 2.260 36.970 12.300 ;
      RECT 38.090 2.260 38.260 12.300 ;
      RECT 39.380 2.260 39.550 12.300 ;
      RECT 40.670 2.260 40.840 12.300 ;
      RECT 25.190 2.260 25.360 12.300 ;
      RECT 26.480 2.260 26.650 12.300 ;
      RECT 27.770 2.260 27.940 12.300 ;
      RECT 24.465 12.580 24.795 12.910 ;
      RECT 25.755 12.580 26.085 12.910 ;
      RECT 27.045 12.580 27.375 12.910 ;
      RECT 28.335 12.580 28.665 12.910 ;
      RECT 29.625 12.580 29.955 12.910 ;
      RECT 30.915 12.580 31.245 12.910 ;
      RECT 32.205 12.580 32.535 12.910 ;
      RECT 33.495 12.580 33.825 12.910 ;
      RECT 34.785 12.580 35.115 12.910 ;
      RECT 36.075 12.580 36.405 12.910 ;
      RECT 37.365 12.580 37.695 12.910 ;
      RECT 38.655 12.580 38.985 12.910 ;
      RECT 39.945 12.580 40.275 12.910 ;
      RECT 41.960 2.260 42.130 12.580 ;
      RECT 41.315 12.580 42.130 12.910 ;
      RECT 29.060 2.260 29.230 12.300 ;
      RECT 30.350 2.260 30.520 12.300 ;
      RECT 31.640 2.260 31.810 12.300 ;
      RECT 32.930 2.260 33.100 12.300 ;
      RECT 34.220 2.260 34.390 12.300 ;
      RECT 35.510 2.260 35.680 12.300 ;
    LAYER met1 ;
      RECT 2.840 2.280 3.850 12.280 ;
      RECT 4.130 2.280 5.140 12.280 ;
      RECT 5.420 2.280 6.430 12.280 ;
      RECT 6.710 2.280 7.720 12.280 ;
      RECT 8.000 2.280 9.010 12.280 ;
      RECT 9.290 2.280 10.300 12.280 ;
      RECT 10.580 2.280 11.590 12.280 ;
      RECT 11.870 2.280 12.880 12.280 ;
      RECT 13.160 2.280 14.170 12.280 ;
      RECT 14.450 2.280 15.460 12.280 ;
      RECT 15.740 2.280 16.750 12.280 ;
      RECT 17.030 2.280 18.040 12.280 ;
      RECT 18.320 2.280 19.330 12.280 ;
      RECT 19.610 2.280 20.620 12.280 ;
      RECT 20.900 2.280 21.910 12.280 ;
      RECT 22.190 2.280 23.200 12.280 ;
      RECT 23.480 2.280 24.490 12.280 ;
      RECT 24.770 2.280 25.780 12.280 ;
      RECT 26.060 2.280 27.070 12.280 ;
      RECT 27.350 2.280 28.360 12.280 ;
      RECT 28.640 2.280 29.650 12.280 ;
      RECT 29.930 2.280 30.940 12.280 ;
      RECT 31.220 2.280 32.230 12.280 ;
      RECT 32.510 2.280 33.520 12.280 ;
      RECT 33.800 2.280 34.810 12.280 ;
      RECT 35.090 2.280 36.100 12.280 ;
      RECT 36.380 2.280 37.390 12.280 ;
      RECT 37.670 2.280 38.680 12.280 ;
      RECT 38.960 2.280 39.970 12.280 ;
      RECT 40.250 2.280 41.260 12.280 ;
      RECT 41.540 2.280 42.550 12.280 ;
      RECT 6.405 12.580 6.735 12.910 ;
      RECT 7.695 12.580 8.025 12.910 ;
      RECT 11.565 12.580 11.895 12.910 ;
      RECT 12.855 12.580 13.185 12.910 ;
      RECT 16.725 12.580 17.055 12.910 ;
      RECT 18.015 12.580 18.345 12.910 ;
      RECT 21.885 12.580 22.215 12.910 ;
      RECT 23.175 12.580 23.505 12.910 ;
      RECT 27.045 12.580 27.375 12.910 ;
      RECT 28.335 12.580 28.665 12.910 ;
      RECT 32.205 12.580 32.535 12.910 ;
      RECT 33.495 12.580 33.825 12.910 ;
      RECT 37.365 12.580 37.695 12.910 ;
      RECT 38.655 12.580 38.985 12.910 ;
      RECT 5.115 14.650 5.445 14.980 ;
      RECT 8.985 14.650 9.315 14.980 ;
      RECT 10.275 14.650 10.605 14.980 ;
      RECT 14.145 14.650 14.475 14.980 ;
      RECT 15.435 14.650 15.765 14.980 ;
      RECT 19.305 14.650 19.635 14.980 ;
      RECT 20.595 14.650 20.925 14.980 ;
      RECT 24.465 14.650 24.795 14.980 ;
      RECT 25.755 14.650 26.085 14.980 ;
      RECT 29.625 14.650 29.955 14.980 ;
      RECT 30.915 14.650 31.245 14.980 ;
      RECT 34.785 14.650 35.115 14.980 ;
      RECT 36.075 14.650 36.405 14.980 ;
      RECT 5.115 12.580 5.445 12.910 ;
      RECT 8.985 12.580 9.315 12.910 ;
      RECT 10.275 12.580 10.605 12.910 ;
      RECT 14.145 12.580 14.475 12.910 ;
      RECT 15.435 12.580 15.765 12.910 ;
      RECT 19.305 12.580 19.635 12.910 ;
      RECT 20.595 12.580 20.925 12.910 ;
      RECT 24.465 12.580 24.795 12.910 ;
      RECT 25.755 12.580 26.085 12.910 ;
      RECT 29.625 12.580 29.955 12.910 ;
      RECT 30.915 12.580 31.245 12.910 ;
      RECT 34.785 12.580 35.115 12.910 ;
      RECT 36.075 12.580 36.405 12.910 ;
      RECT 39.945 12.580 40.275 12.910 ;
      RECT 5.135 12.910 5.425 13.080 ;
      RECT 9.005 12.910 9.295 13.080 ;
      RECT 10.295 12.910 10.585 13.080 ;
      RECT 14.165 12.910 14.455 13.080 ;
      RECT 15.455 12.910 15.745 13.080 ;
      RECT 19.325 12.910 19.615 13.080 ;
      RECT 20.615 12.910 20.905 13.080 ;
      RECT 24.485 12.910 24.775 13.080 ;
      RECT 25.775 12.910 26.065 13.080 ;
      RECT 29.645 12.910 29.935 13.080 ;
      RECT 30.935 12.910 31.225 13.080 ;
      RECT 34.805 12.910 35.095 13.080 ;
      RECT 36.095 12.910 36.385 13.080 ;
      RECT 39.965 12.910 40.255 13.080 ;
      RECT 2.340 13.080 42.550 13.480 ;
      RECT 6.425 13.480 6.715 14.650 ;
      RECT 7.715 13.480 8.005 14.650 ;
      RECT 11.585 13.480 11.875 14.650 ;
      RECT 12.875 13.480 13.165 14.650 ;
      RECT 16.745 13.480 17.035 14.650 ;
      RECT 18.035 13.480 18.325 14.650 ;
      RECT 21.905 13.480 22.195 14.650 ;
      RECT 23.195 13.480 23.485 14.650 ;
      RECT 27.065 13.480 27.355 14.650 ;
      RECT 28.355 13.480 28.645 14.650 ;
      RECT 32.225 13.480 32.515 14.650 ;
      RECT 33.515 13.480 33.805 14.650 ;
      RECT 37.385 13.480 37.675 14.650 ;
      RECT 38.675 13.480 38.965 14.650 ;
      RECT 6.405 14.650 6.735 14.980 ;
      RECT 7.695 14.650 8.025 14.980 ;
      RECT 11.565 14.650 11.895 14.980 ;
      RECT 12.855 14.650 13.185 14.980 ;
      RECT 16.725 14.650 17.055 14.980 ;
      RECT 18.015 14.650 18.345 14.980 ;
      RECT 21.885 14.650 22.215 14.980 ;
      RECT 23.175 14.650 23.505 14.980 ;
      RECT 27.045 14.650 27.375 14.980 ;
      RECT 28.335 14.650 28.665 14.980 ;
      RECT 32.205 14.650 32.535 14.980 ;
      RECT 33.495 14.650 33.825 14.980 ;
      RECT 37.365 14.650 37.695 14.980 ;
      RECT 38.655 14.650 38.985 14.980 ;
      RECT 39.945 14.650 40.275 14.980 ;
      RECT 2.840 15.280 3.850 25.280 ;
      RECT 4.130 15.280 5.140 25.280 ;
      RECT 5.420 15.280 6.430 25.280 ;
      RECT 6.710 15.280 7.720 25.280 ;
      RECT 8.000 15.280 9.010 25.280 ;
      RECT 9.290 15.280 10.300 25.280 ;
      RECT 10.580 15.280 11.590 25.280 ;
      RECT 11.870 15.280 12.880 25.280 ;
      RECT 13.160 15.280 14.170 25.280 ;
      RECT 14.450 15.280 15.460 25.280 ;
      RECT 15.740 15.280 16.750 25.280 ;
      RECT 17.030 15.280 18.040 25.280 ;
      RECT 18.320 15.280 19.330 25.280 ;
      RECT 19.610 15.280 20.620 25.280 ;
      RECT 20.900 15.280 21.910 25.280 ;
      RECT 22.190 15.280 23.200 25.280 ;
      RECT 23.480 15.280 24.490 25.280 ;
      RECT 24.770 15.280 25.780 25.280 ;
      RECT 26.060 15.280 27.070 25.280 ;
      RECT 27.350 15.280 28.360 25.280 ;
      RECT 28.640 15.280 29.650 25.280 ;
      RECT 29.930 15.280 30.940 25.280 ;
      RECT 31.220 15.280 32.230 25.280 ;
      RECT 32.510 15.280 33.520 25.280 ;
      RECT 33.800 15.280 34.810 25.280 ;
      RECT 35.090 15.280 36.100 25.280 ;
      RECT 36.380 15.280 37.390 25.280 ;
      RECT 37.670 15.280 38.680 25.280 ;
      RECT 38.960 15.280 39.970 25.280 ;
      RECT 40.250 15.280 41.260 25.280 ;
      RECT 41.540 15.280 42.550 25.280 ;
    LAYER met2 ;
      RECT 2.840 2.280 3.850 12.280 ;
      RECT 4.130 2.280 5.140 12.280 ;
      RECT 5.420 2.280 6.430 12.280 ;
      RECT 6.710 2.280 7.720 12.280 ;
      RECT 8.000 2.280 9.010 12.280 ;
      RECT 9.290 2.280 10.300 12.280 ;
      RECT 10.580 2.280 11.590 12.280 ;
      RECT 11.870 2.280 12.880 12.280 ;
      RECT 13.160 2.280 14.170 12.280 ;
      RECT 14.450 2.280 15.460 12.280 ;
      RECT 15.740 2.280 16.750 12.280 ;
      RECT 17.030 2.280 18.040 12.280 ;
      RECT 18.320 2.280 19.330 12.280 ;
      RECT 19.610 2.280 20.620 12.280 ;
      RECT 20.900 2.280 21.910 12.280 ;
      RECT 22.190 2.280 23.200 12.280 ;
      RECT 23.480 2.280 24.490 12.280 ;
      RECT 24.770 2.280 25.780 12.280 ;
      RECT 26.060 2.280 27.070 12.280 ;
      RECT 27.350 2.280 28.360 12.280 ;
      RECT 28.640 2.280 29.650 12.280 ;
      RECT 29.930 2.280 30.940 12.280 ;
      RECT 31.220 2.280 32.230 12.280 ;
      RECT 32.510 2.280 33.520 12.280 ;
      RECT 33.800 2.280 34.810 12.280 ;
      RECT 35.090 2.280 36.100 12.280 ;
      RECT 36.380 2.280 37.390 12.280 ;
      RECT 37.670 2.280 38.680 12.280 ;
      RECT 38.960 2.280 39.970 12.280 ;
      RECT 40.250 2.280 41.260 12.280 ;
      RECT 41.540 2.280 42.550 12.280 ;
      RECT 6.405 12.580 6.735 12.910 ;
      RECT 7.695 12.580 8.025 12.910 ;
      RECT 11.565 12.580 11.895 12.910 ;
      RECT 12.855 12.580 13.185 12.910 ;
      RECT 16.725 12.580 17.055 12.910 ;
      RECT 18.015 12.580 18.345 12.910 ;
      RECT 21.885 12.580 22.215 12.910 ;
      RECT 23.175 12.580 23.505 12.910 ;
      RECT 27.045 12.580 27.375 12.910 ;
      RECT 28.335 12.580 28.665 12.910 ;
      RECT 32.205 12.580 32.535 12.910 ;
      RECT 33.495 12.580 33.825 12.910 ;
      RECT 37.365 12.580 37.695 12.910 ;
      RECT 38.655 12.580 38.985 12.910 ;
      RECT 6.425 12.910 6.715 14.080 ;
      RECT 7.715 12.910 8.005 14.080 ;
      RECT 11.585 12.910 11.875 14.080 ;
      RECT 12.875 12.910 13.165 14.080 ;
      RECT 16.745 12.910 17.035 14.080 ;
      RECT 18.035 12.910 18.325 14.080 ;
      RECT 21.905 12.910 22.195 14.080 ;
      RECT 23.195 12.910 23.485 14.080 ;
      RECT 27.065 12.910 27.355 14.080 ;
      RECT 28.355 12.910 28.645 14.080 ;
      RECT 32.225 12.910 32.515 14.080 ;
      RECT 33.515 12.910 33.805 14.080 ;
      RECT 37.385 12.910 37.675 14.080 ;
      RECT 38.675 12.910 38.965 14.080 ;
      RECT 2.340 14.080 42.550 14.480 ;
      RECT 5.135 14.480 5.425 14.650 ;
      RECT 9.005 14.480 9.295 14.650 ;
      RECT 10.295 14.480 10.585 14.650 ;
      RECT 14.165 14.480 14.455 14.650 ;
      RECT 15.455 14.480 15.745 14.650 ;
      RECT 19.325 14.480 19.615 14.650 ;
      RECT 20.615 14.480 20.905 14.650 ;
      RECT 24.485 14.480 24.775 14.650 ;
      RECT 25.775 14.480 26.065 14.650 ;
      RECT 29.645 14.480 29.935 14.650 ;
      RECT 30.935 14.480 31.225 14.650 ;
      RECT 34.805 14.480 35.095 14.650 ;
      RECT 36.095 14.480 36.385 14.650 ;
      RECT 39.965 14.480 40.255 14.650 ;
      RECT 5.115 14.650 5.445 14.980 ;
      RECT 8.985 14.650 9.315 14.980 ;
      RECT 10.275 14.650 10.605 14.980 ;
      RECT 14.145 14.650 14.475 14.980 ;
      RECT 15.435 14.650 15.765 14.980 ;
      RECT 19.305 14.650 19.635 14.980 ;
      RECT 20.595 14.650 20.925 14.980 ;
      RECT 24.465 14.650 24.795 14.980 ;
      RECT 25.755 14.650 26.085 14.980 ;
      RECT 29.625 14.650 29.955 14.980 ;
      RECT 30.915 14.650 31.245 14.980 ;
      RECT 34.785 14.650 35.115 14.980 ;
      RECT 36.075 14.650 36.405 14.980 ;
      RECT 39.945 14.650 40.275 14.980 ;
      RECT 2.840 15.280 3.850 25.280 ;
      RECT 4.130 15.280 5.140 25.280 ;
      RECT 5.420 15.280 6.430 25.280 ;
      RECT 6.710 15.280 7.720 25.280 ;
      RECT 8.000 15.280 9.010 25.280 ;
      RECT 9.290 15.280 10.300 25.280 ;
      RECT 10.580 15.280 11.590 25.280 ;
      RECT 11.870 15.280 12.880 25.280 ;
      RECT 13.160 15.280 14.170 25.280 ;
      RECT 14.450 15.280 15.460 25.280 ;
      RECT 15.740 15.280 16.750 25.280 ;
      RECT 17.030 15.280 18.040 25.280 ;
      RECT 18.320 15.280 19.330 25.280 ;
      RECT 19.610 15.280 20.620 25.280 ;
      RECT 20.900 15.280 21.910 25.280 ;
      RECT 22.190 15.280 23.200 25.280 ;
      RECT 23.480 15.280 24.490 25.280 ;
      RECT 24.770 15.280 25.780 25.280 ;
      RECT 26.060 15.280 27.070 25.280 ;
      RECT 27.350 15.280 28.360 25.280 ;
      RECT 28.640 15.280 29.650 25.280 ;
      RECT 29.930 15.280 30.940 25.280 ;
      RECT 31.220 15.280 32.230 25.280 ;
      RECT 32.510 15.280 33.520 25.280 ;
      RECT 33.800 15.280 34.810 25.280 ;
      RECT 35.090 15.280 36.100 25.280 ;
      RECT 36.380 15.280 37.390 25.280 ;
      RECT 37.670 15.280 38.680 25.280 ;
      RECT 38.960 15.280 39.970 25.280 ;
      RECT 40.250 15.280 41.260 25.280 ;
      RECT 41.540 15.280 42.550 25.280 ;
    LAYER met3 ;
      RECT 2.840 8.180 46.950 9.180 ;
      RECT 2.840 9.680 46.950 10.680 ;
      RECT 2.840 11.180 46.950 12.180 ;
      RECT 2.840 15.380 46.950 16.380 ;
      RECT 2.840 16.880 46.950 17.880 ;
      RECT 2.840 18.380 46.950 19.380 ;
  END
END ppair_w10_l1_f28

END LIBRARY
