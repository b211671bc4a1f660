# out_pmos, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO out_pmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN out_pmos 0 0 ;
  SIZE 112.050 BY 56.080 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 27.175 109.660 42.175 ;
      LAYER met4 ;
        RECT 55.525 55.080 56.525 56.080 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 22.925 109.660 26.675 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.995 2.375 107.055 3.275 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 2.390 3.675 109.660 22.425 ;
      LAYER met1 ;
        RECT 1.365 1.365 110.685 1.775 ;
      LAYER met1 ;
        RECT 1.365 53.305 110.685 53.715 ;
      LAYER met1 ;
        RECT 1.365 1.775 1.775 53.305 ;
      LAYER met1 ;
        RECT 110.275 1.775 110.685 53.305 ;
    END
  END S
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 111.925 0.535 ;
      LAYER met1 ;
        RECT 0.125 54.545 111.925 54.955 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 54.545 ;
      LAYER met1 ;
        RECT 111.515 0.535 111.925 54.545 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 5.165 2.945 106.885 3.275 ;
      RECT 2.560 2.945 3.835 3.275 ;
      RECT 2.560 3.275 3.440 52.425 ;
      RECT 4.060 3.725 4.940 52.425 ;
      RECT 6.350 3.725 7.230 52.425 ;
      RECT 8.640 3.725 9.520 52.425 ;
      RECT 10.930 3.725 11.810 52.425 ;
      RECT 13.220 3.725 14.100 52.425 ;
      RECT 15.510 3.725 16.390 52.425 ;
      RECT 17.800 3.725 18.680 52.425 ;
      RECT 20.090 3.725 20.970 52.425 ;
      RECT 22.380 3.725 23.260 52.425 ;
      RECT 24.670 3.725 25.550 52.425 ;
      RECT 26.960 3.725 27.840 52.425 ;
      RECT 29.250 3.725 30.130 52.425 ;
      RECT 31.540 3.725 32.420 52.425 ;
      RECT 33.830 3.725 34.710 52.425 ;
      RECT 36.120 3.725 37.000 52.425 ;
      RECT 38.410 3.725 39.290 52.425 ;
      RECT 40.700 3.725 41.580 52.425 ;
      RECT 42.990 3.725 43.870 52.425 ;
      RECT 45.280 3.725 46.160 52.425 ;
      RECT 47.570 3.725 48.450 52.425 ;
      RECT 49.860 3.725 50.740 52.425 ;
      RECT 52.150 3.725 53.030 52.425 ;
      RECT 54.440 3.725 55.320 52.425 ;
      RECT 56.730 3.725 57.610 52.425 ;
      RECT 59.020 3.725 59.900 52.425 ;
      RECT 61.310 3.725 62.190 52.425 ;
      RECT 63.600 3.725 64.480 52.425 ;
      RECT 65.890 3.725 66.770 52.425 ;
      RECT 68.180 3.725 69.060 52.425 ;
      RECT 70.470 3.725 71.350 52.425 ;
      RECT 72.760 3.725 73.640 52.425 ;
      RECT 75.050 3.725 75.930 52.425 ;
      RECT 77.340 3.725 78.220 52.425 ;
      RECT 79.630 3.725 80.510 52.425 ;
      RECT 81.920 3.725 82.800 52.425 ;
      RECT 84.210 3.725 85.090 52.425 ;
      RECT 86.500 3.725 87.380 52.425 ;
      RECT 88.790 3.725 89.670 52.425 ;
      RECT 91.080 3.725 91.960 52.425 ;
      RECT 93.370 3.725 94.250 52.425 ;
      RECT 95.660 3.725 96.540 52.425 ;
      RECT 97.950 3.725 98.830 52.425 ;
      RECT 100.240 3.725 101.120 52.425 ;
      RECT 102.530 3.725 103.410 52.425 ;
      RECT 104.820 3.725 105.700 52.425 ;
      RECT 107.110 3.725 107.990 52.425 ;
      RECT 108.215 2.945 109.490 3.275 ;
      RECT 108.610 3.275 109.490 52.425 ;
      RECT 5.560 3.555 5.730 52.595 ;
      RECT 7.850 3.555 8.020 52.595 ;
      RECT 10.140 3.555 10.310 52.595 ;
      RECT 12.430 3.555 12.600 52.595 ;
      RECT 14.720 3.555 14.890 52.595 ;
      RECT 17.010 3.555 17.180 52.595 ;
      RECT 19.300 3.555 19.470 52.595 ;
      RECT 21.590 3.555 21.760 52.595 ;
      RECT 23.880 3.555 24.050 52.595 ;
      RECT 26.170 3.555 26.340 52.595 ;
      RECT 28.460 3.555 28.630 52.595 ;
      RECT 30.750 3.555 30.920 52.595 ;
      RECT 33.040 3.555 33.210 52.595 ;
      RECT 35.330 3.555 35.500 52.595 ;
      RECT 37.620 3.555 37.790 52.595 ;
      RECT 39.910 3.555 40.080 52.595 ;
      RECT 42.200 3.555 42.370 52.595 ;
      RECT 44.490 3.555 44.660 52.595 ;
      RECT 46.780 3.555 46.950 52.595 ;
      RECT 49.070 3.555 49.240 52.595 ;
      RECT 51.360 3.555 51.530 52.595 ;
      RECT 53.650 3.555 53.820 52.595 ;
      RECT 55.940 3.555 56.110 52.595 ;
      RECT 58.230 3.555 58.400 52.595 ;
      RECT 60.520 3.555 60.690 52.595 ;
      RECT 62.810 3.555 62.980 52.595 ;
      RECT 65.100 3.555 65.270 52.595 ;
      RECT 67.390 3.555 67.560 52.595 ;
      RECT 69.680 3.555 69.850 52.595 ;
      RECT 71.970 3.555 72.140 52.595 ;
      RECT 74.260 3.555 74.430 52.595 ;
      RECT 76.550 3.555 76.720 52.595 ;
      RECT 78.840 3.555 79.010 52.595 ;
      RECT 81.130 3.555 81.300 52.595 ;
      RECT 83.420 3.555 83.590 52.595 ;
      RECT 85.710 3.555 85.880 52.595 ;
      RECT 88.000 3.555 88.170 52.595 ;
      RECT 90.290 3.555 90.460 52.595 ;
      RECT 92.580 3.555 92.750 52.595 ;
      RECT 94.870 3.555 95.040 52.595 ;
      RECT 97.160 3.555 97.330 52.595 ;
      RECT 99.450 3.555 99.620 52.595 ;
      RECT 101.740 3.555 101.910 52.595 ;
      RECT 104.030 3.555 104.200 52.595 ;
      RECT 106.320 3.555 106.490 52.595 ;
      RECT 1.365 1.365 110.685 1.775 ;
      RECT 1.365 1.775 1.775 53.305 ;
      RECT 110.275 1.775 110.685 53.305 ;
      RECT 1.365 53.305 110.685 53.715 ;
      RECT 0.125 0.125 111.925 0.535 ;
      RECT 0.125 0.535 0.535 54.545 ;
      RECT 111.515 0.535 111.925 54.545 ;
      RECT 0.125 54.545 111.925 54.955 ;
    LAYER met1 ;
      RECT 4.995 2.375 107.055 3.275 ;
      RECT 2.390 3.575 3.610 52.575 ;
      RECT 3.890 3.575 5.110 52.575 ;
      RECT 5.390 3.575 5.900 52.575 ;
      RECT 6.180 3.575 7.400 52.575 ;
      RECT 7.680 3.575 8.190 52.575 ;
      RECT 8.470 3.575 9.690 52.575 ;
      RECT 9.970 3.575 10.480 52.575 ;
      RECT 10.760 3.575 11.980 52.575 ;
      RECT 12.260 3.575 12.770 52.575 ;
      RECT 13.050 3.575 14.270 52.575 ;
      RECT 14.550 3.575 15.060 52.575 ;
      RECT 15.340 3.575 16.560 52.575 ;
      RECT 16.840 3.575 17.350 52.575 ;
      RECT 17.630 3.575 18.850 52.575 ;
      RECT 19.130 3.575 19.640 52.575 ;
      RECT 19.920 3.575 21.140 52.575 ;
      RECT 21.420 3.575 21.930 52.575 ;
      RECT 22.210 3.575 23.430 52.575 ;
      RECT 23.710 3.575 24.220 52.575 ;
      RECT 24.500 3.575 25.720 52.575 ;
      RECT 26.000 3.575 26.510 52.575 ;
      RECT 26.790 3.575 28.010 52.575 ;
      RECT 28.290 3.575 28.800 52.575 ;
      RECT 29.080 3.575 30.300 52.575 ;
      RECT 30.580 3.575 31.090 52.575 ;
      RECT 31.370 3.575 32.590 52.575 ;
      RECT 32.870 3.575 33.380 52.575 ;
      RECT 33.660 3.575 34.880 52.575 ;
      RECT 35.160 3.575 35.670 52.575 ;
      RECT 35.950 3.575 37.170 52.575 ;
      RECT 37.450 3.575 37.960 52.575 ;
      RECT 38.240 3.575 39.460 52.575 ;
      RECT 39.740 3.575 40.250 52.575 ;
      RECT 40.530 3.575 41.750 52.575 ;
      RECT 42.030 3.575 42.540 52.575 ;
      RECT 42.820 3.575 44.040 52.575 ;
      RECT 44.320 3.575 44.830 52.575 ;
      RECT 45.110 3.575 46.330 52.575 ;
      RECT 46.610 3.575 47.120 52.575 ;
      RECT 47.400 3.575 48.620 52.575 ;
      RECT 48.900 3.575 49.410 52.575 ;
      RECT 49.690 3.575 50.910 52.575 ;
      RECT 51.190 3.575 51.700 52.575 ;
      RECT 51.980 3.575 53.200 52.575 ;
      RECT 53.480 3.575 53.990 52.575 ;
      RECT 54.270 3.575 55.490 52.575 ;
      RECT 55.770 3.575 56.280 52.575 ;
      RECT 56.560 3.575 57.780 52.575 ;
      RECT 58.060 3.575 58.570 52.575 ;
      RECT 58.850 3.575 60.070 52.575 ;
      RECT 60.350 3.575 60.860 52.575 ;
      RECT 61.140 3.575 62.360 52.575 ;
      RECT 62.640 3.575 63.150 52.575 ;
      RECT 63.430 3.575 64.650 52.575 ;
      RECT 64.930 3.575 65.440 52.575 ;
      RECT 65.720 3.575 66.940 52.575 ;
      RECT 67.220 3.575 67.730 52.575 ;
      RECT 68.010 3.575 69.230 52.575 ;
      RECT 69.510 3.575 70.020 52.575 ;
      RECT 70.300 3.575 71.520 52.575 ;
      RECT 71.800 3.575 72.310 52.575 ;
      RECT 72.590 3.575 73.810 52.575 ;
      RECT 74.090 3.575 74.600 52.575 ;
      RECT 74.880 3.575 76.100 52.575 ;
      RECT 76.380 3.575 76.890 52.575 ;
      RECT 77.170 3.575 78.390 52.575 ;
      RECT 78.670 3.575 79.180 52.575 ;
      RECT 79.460 3.575 80.680 52.575 ;
      RECT 80.960 3.575 81.470 52.575 ;
      RECT 81.750 3.575 82.970 52.575 ;
      RECT 83.250 3.575 83.760 52.575 ;
      RECT 84.040 3.575 85.260 52.575 ;
      RECT 85.540 3.575 86.050 52.575 ;
      RECT 86.330 3.575 87.550 52.575 ;
      RECT 87.830 3.575 88.340 52.575 ;
      RECT 88.620 3.575 89.840 52.575 ;
      RECT 90.120 3.575 90.630 52.575 ;
      RECT 90.910 3.575 92.130 52.575 ;
      RECT 92.410 3.575 92.920 52.575 ;
      RECT 93.200 3.575 94.420 52.575 ;
      RECT 94.700 3.575 95.210 52.575 ;
      RECT 95.490 3.575 96.710 52.575 ;
      RECT 96.990 3.575 97.500 52.575 ;
      RECT 97.780 3.575 99.000 52.575 ;
      RECT 99.280 3.575 99.790 52.575 ;
      RECT 100.070 3.575 101.290 52.575 ;
      RECT 101.570 3.575 102.080 52.575 ;
      RECT 102.360 3.575 103.580 52.575 ;
      RECT 103.860 3.575 104.370 52.575 ;
      RECT 104.650 3.575 105.870 52.575 ;
      RECT 106.150 3.575 106.660 52.575 ;
      RECT 106.940 3.575 108.160 52.575 ;
      RECT 108.440 3.575 109.660 52.575 ;
    LAYER met2 ;
      RECT 4.995 2.375 107.055 3.275 ;
      RECT 2.390 3.575 3.610 52.575 ;
      RECT 3.890 3.575 5.110 52.575 ;
      RECT 5.390 3.575 5.900 52.575 ;
      RECT 6.180 3.575 7.400 52.575 ;
      RECT 7.680 3.575 8.190 52.575 ;
      RECT 8.470 3.575 9.690 52.575 ;
      RECT 9.970 3.575 10.480 52.575 ;
      RECT 10.760 3.575 11.980 52.575 ;
      RECT 12.260 3.575 12.770 52.575 ;
      RECT 13.050 3.575 14.270 52.575 ;
      RECT 14.550 3.575 15.060 52.575 ;
      RECT 15.340 3.575 16.560 52.575 ;
      RECT 16.840 3.575 17.350 52.575 ;
      RECT 17.630 3.575 18.850 52.575 ;
      RECT 19.130 3.575 19.640 52.575 ;
      RECT 19.920 3.575 21.140 52.575 ;
      RECT 21.420 3.575 21.930 52.575 ;
      RECT 22.210 3.575 23.430 52.575 ;
      RECT 23.710 3.575 24.220 52.575 ;
      RECT 24.500 3.575 25.720 52.575 ;
      RECT 26.000 3.575 26.510 52.575 ;
      RECT 26.790 3.575 28.010 52.575 ;
      RECT 28.290 3.575 28.800 52.575 ;
      RECT 29.080 3.575 30.300 52.575 ;
      RECT 30.580 3.575 31.090 52.575 ;
      RECT 31.370 3.575 32.590 52.575 ;
      RECT 32.870 3.575 33.380 52.575 ;
      RECT 33.660 3.575 34.880 52.575 ;
      RECT 35.160 3.575 35.670 52.575 ;
      RECT 35.950 3.575 37.170 52.575 ;
      RECT 37.450 3.575 37.960 52.575 ;
      RECT 38.240 3.575 39.460 52.575 ;
      RECT 39.740 3.575 40.250 52.575 ;
      RECT 40.530 3.575 41.750 52.575 ;
      RECT 42.030 3.575 42.540 52.575 ;
      RECT 42.820 3.575 44.040 52.575 ;
      RECT 44.320 3.575 44.830 52.575 ;
      RECT 45.110 3.575 46.330 52.575 ;
      RECT 46.610 3.575 47.120 52.575 ;
      RECT 47.400 3.575 48.620 52.575 ;
      RECT 48.900 3.575 49.410 52.575 ;
      RECT 49.690 3.575 50.910 52.575 ;
      RECT 51.190 3.575 51.700 52.575 ;
      RECT 51.980 3.575 53.200 52.575 ;
      RECT 53.480 3.575 53.990 52.575 ;
      RECT 54.270 3.575 55.490 52.575 ;
      RECT 55.770 3.575 56.280 52.575 ;
      RECT 56.560 3.575 57.780 52.575 ;
      RECT 58.060 3.575 58.570 52.575 ;
      RECT 58.850 3.575 60.070 52.575 ;
      RECT 60.350 3.575 60.860 52.575 ;
      RECT 61.140 3.575 62.360 52.575 ;
      RECT 62.640 3.575 63.150 52.575 ;
      RECT 63.430 3.575 64.650 52.575 ;
      RECT 64.930 3.575 65.440 52.575 ;
      RECT 65.720 3.575 66.940 52.575 ;
      RECT 67.220 3.575 67.730 52.575 ;
      RECT 68.010 3.575 69.230 52.575 ;
      RECT 69.510 3.575 70.020 52.575 ;
      RECT 70.300 3.575 71.520 52.575 ;
      RECT 71.800 3.575 72.310 52.575 ;
      RECT 72.590 3.575 73.810 52.575 ;
      RECT 74.090 3.575 74.600 52.575 ;
      RECT 74.880 3.575 76.100 52.575 ;
      RECT 76.380 3.575 76.890 52.575 ;
      RECT 77.170 3.575 78.390 52.575 ;
      RECT 78.670 3.575 79.180 52.575 ;
      RECT 79.460 3.575 80.680 52.575 ;
      RECT 80.960 3.575 81.470 52.575 ;
      RECT 81.750 3.575 82.970 52.575 ;
      RECT 83.250 3.575 83.760 52.575 ;
      RECT 84.040 3.575 85.260 52.575 ;
      RECT 85.540 3.575 86.050 52.575 ;
      RECT 86.330 3.575 87.550 52.575 ;
      RECT 87.830 3.575 88.340 52.575 ;
      RECT 88.620 3.575 89.840 52.575 ;
      RECT 90.120 3.575 90.630 52.575 ;
      RECT 90.910 3.575 92.130 52.575 ;
      RECT 92.410 3.575 92.920 52.575 ;
      RECT 93.200 3.575 94.420 52.575 ;
      RECT 94.700 3.575 95.210 52.575 ;
      RECT 95.490 3.575 96.710 52.575 ;
      RECT 96.990 3.575 97.500 52.575 ;
      RECT 97.780 3.575 99.000 52.575 ;
      RECT 99.280 3.575 99.790 52.575 ;
      RECT 100.070 3.575 101.290 52.575 ;
      RECT 101.570 3.575 102.080 52.575 ;
      RECT 102.360 3.575 103.580 52.575 ;
      RECT 103.860 3.575 104.370 52.575 ;
      RECT 104.650 3.575 105.870 52.575 ;
      RECT 106.150 3.575 106.660 52.575 ;
      RECT 106.940 3.575 108.160 52.575 ;
      RECT 108.440 3.575 109.660 52.575 ;
    LAYER met3 ;
      RECT 2.390 3.675 109.660 22.425 ;
      RECT 2.390 22.925 109.660 26.675 ;
      RECT 2.390 27.175 109.660 42.175 ;
    LAYER met4 ;
      RECT 55.525 42.175 56.525 55.080 ;
  END
END out_pmos

END LIBRARY
