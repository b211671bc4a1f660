# out_nmos, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO out_nmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN out_nmos 0 0 ;
  SIZE 134.970 BY 43.180 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 25.990 133.780 40.990 ;
      LAYER met4 ;
        RECT 66.985 42.180 67.985 43.180 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 21.740 133.780 25.490 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.375 1.190 131.595 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 2.490 133.780 21.240 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 134.790 0.590 ;
      LAYER met1 ;
        RECT 0.180 41.590 134.790 42.000 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 41.590 ;
      LAYER met1 ;
        RECT 134.380 0.590 134.790 41.590 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 3.545 1.760 131.425 2.090 ;
      RECT 67.400 2.370 67.570 7.410 ;
      RECT 0.180 0.180 134.790 0.590 ;
      RECT 0.180 0.590 0.590 7.790 ;
      RECT 134.380 0.590 134.790 7.790 ;
      RECT 0.180 7.790 134.790 8.200 ;
      RECT 0.180 8.200 0.590 41.590 ;
      RECT 134.380 8.200 134.790 41.590 ;
      RECT 0.180 41.590 134.790 42.000 ;
      RECT 4.190 2.370 4.360 7.410 ;
      RECT 5.480 2.370 5.650 7.410 ;
      RECT 6.770 2.370 6.940 7.410 ;
      RECT 8.060 2.370 8.230 7.410 ;
      RECT 9.350 2.370 9.520 7.410 ;
      RECT 10.640 2.370 10.810 7.410 ;
      RECT 11.930 2.370 12.100 7.410 ;
      RECT 13.220 2.370 13.390 7.410 ;
      RECT 14.510 2.370 14.680 7.410 ;
      RECT 15.800 2.370 15.970 7.410 ;
      RECT 17.090 2.370 17.260 7.410 ;
      RECT 18.380 2.370 18.550 7.410 ;
      RECT 19.670 2.370 19.840 7.410 ;
      RECT 20.960 2.370 21.130 7.410 ;
      RECT 22.250 2.370 22.420 7.410 ;
      RECT 23.540 2.370 23.710 7.410 ;
      RECT 24.830 2.370 25.000 7.410 ;
      RECT 26.120 2.370 26.290 7.410 ;
      RECT 27.410 2.370 27.580 7.410 ;
      RECT 28.700 2.370 28.870 7.410 ;
      RECT 29.990 2.370 30.160 7.410 ;
      RECT 31.280 2.370 31.450 7.410 ;
      RECT 32.570 2.370 32.740 7.410 ;
      RECT 33.860 2.370 34.030 7.410 ;
      RECT 35.150 2.370 35.320 7.410 ;
      RECT 36.440 2.370 36.610 7.410 ;
      RECT 37.730 2.370 37.900 7.410 ;
      RECT 39.020 2.370 39.190 7.410 ;
      RECT 40.310 2.370 40.480 7.410 ;
      RECT 41.600 2.370 41.770 7.410 ;
      RECT 42.890 2.370 43.060 7.410 ;
      RECT 44.180 2.370 44.350 7.410 ;
      RECT 45.470 2.370 45.640 7.410 ;
      RECT 46.760 2.370 46.930 7.410 ;
      RECT 48.050 2.370 48.220 7.410 ;
      RECT 49.340 2.370 49.510 7.410 ;
      RECT 50.630 2.370 50.800 7.410 ;
      RECT 51.920 2.370 52.090 7.410 ;
      RECT 53.210 2.370 53.380 7.410 ;
      RECT 54.500 2.370 54.670 7.410 ;
      RECT 55.790 2.370 55.960 7.410 ;
      RECT 57.080 2.370 57.250 7.410 ;
      RECT 58.370 2.370 58.540 7.410 ;
      RECT 59.660 2.370 59.830 7.410 ;
      RECT 60.950 2.370 61.120 7.410 ;
      RECT 62.240 2.370 62.410 7.410 ;
      RECT 63.530 2.370 63.700 7.410 ;
      RECT 64.820 2.370 64.990 7.410 ;
      RECT 66.110 2.370 66.280 7.410 ;
      RECT 1.610 1.760 2.425 2.090 ;
      RECT 1.610 2.090 1.780 7.410 ;
      RECT 2.900 2.370 3.070 7.410 ;
      RECT 69.980 2.370 70.150 7.410 ;
      RECT 71.270 2.370 71.440 7.410 ;
      RECT 72.560 2.370 72.730 7.410 ;
      RECT 73.850 2.370 74.020 7.410 ;
      RECT 75.140 2.370 75.310 7.410 ;
      RECT 76.430 2.370 76.600 7.410 ;
      RECT 77.720 2.370 77.890 7.410 ;
      RECT 79.010 2.370 79.180 7.410 ;
      RECT 80.300 2.370 80.470 7.410 ;
      RECT 81.590 2.370 81.760 7.410 ;
      RECT 82.880 2.370 83.050 7.410 ;
      RECT 84.170 2.370 84.340 7.410 ;
      RECT 85.460 2.370 85.630 7.410 ;
      RECT 86.750 2.370 86.920 7.410 ;
      RECT 88.040 2.370 88.210 7.410 ;
      RECT 89.330 2.370 89.500 7.410 ;
      RECT 90.620 2.370 90.790 7.410 ;
      RECT 91.910 2.370 92.080 7.410 ;
      RECT 93.200 2.370 93.370 7.410 ;
      RECT 94.490 2.370 94.660 7.410 ;
      RECT 95.780 2.370 95.950 7.410 ;
      RECT 97.070 2.370 97.240 7.410 ;
      RECT 98.360 2.370 98.530 7.410 ;
      RECT 99.650 2.370 99.820 7.410 ;
      RECT 100.940 2.370 101.110 7.410 ;
      RECT 102.230 2.370 102.400 7.410 ;
      RECT 103.520 2.370 103.690 7.410 ;
      RECT 104.810 2.370 104.980 7.410 ;
      RECT 106.100 2.370 106.270 7.410 ;
      RECT 107.390 2.370 107.560 7.410 ;
      RECT 108.680 2.370 108.850 7.410 ;
      RECT 109.970 2.370 110.140 7.410 ;
      RECT 111.260 2.370 111.430 7.410 ;
      RECT 112.550 2.370 112.720 7.410 ;
      RECT 113.840 2.370 114.010 7.410 ;
      RECT 115.130 2.370 115.300 7.410 ;
      RECT 116.420 2.370 116.590 7.410 ;
      RECT 117.710 2.370 117.880 7.410 ;
      RECT 119.000 2.370 119.170 7.410 ;
      RECT 120.290 2.370 120.460 7.410 ;
      RECT 121.580 2.370 121.750 7.410 ;
      RECT 122.870 2.370 123.040 7.410 ;
      RECT 124.160 2.370 124.330 7.410 ;
      RECT 125.450 2.370 125.620 7.410 ;
      RECT 126.740 2.370 126.910 7.410 ;
      RECT 128.030 2.370 128.200 7.410 ;
      RECT 129.320 2.370 129.490 7.410 ;
      RECT 130.610 2.370 130.780 7.410 ;
      RECT 131.900 2.370 132.070 7.410 ;
      RECT 132.545 1.760 133.360 2.090 ;
      RECT 133.190 2.090 133.360 7.410 ;
      RECT 68.690 2.370 68.860 7.410 ;
    LAYER met1 ;
      RECT 3.375 1.190 131.595 2.090 ;
      RECT 1.190 2.390 2.200 21.240 ;
      RECT 2.480 2.390 3.490 21.240 ;
      RECT 5.060 2.390 6.070 21.240 ;
      RECT 7.640 2.390 8.650 21.240 ;
      RECT 10.220 2.390 11.230 21.240 ;
      RECT 12.800 2.390 13.810 21.240 ;
      RECT 15.380 2.390 16.390 21.240 ;
      RECT 17.960 2.390 18.970 21.240 ;
      RECT 20.540 2.390 21.550 21.240 ;
      RECT 23.120 2.390 24.130 21.240 ;
      RECT 25.700 2.390 26.710 21.240 ;
      RECT 28.280 2.390 29.290 21.240 ;
      RECT 30.860 2.390 31.870 21.240 ;
      RECT 33.440 2.390 34.450 21.240 ;
      RECT 36.020 2.390 37.030 21.240 ;
      RECT 38.600 2.390 39.610 21.240 ;
      RECT 41.180 2.390 42.190 21.240 ;
      RECT 43.760 2.390 44.770 21.240 ;
      RECT 46.340 2.390 47.350 21.240 ;
      RECT 48.920 2.390 49.930 21.240 ;
      RECT 51.500 2.390 52.510 21.240 ;
      RECT 54.080 2.390 55.090 21.240 ;
      RECT 56.660 2.390 57.670 21.240 ;
      RECT 59.240 2.390 60.250 21.240 ;
      RECT 61.820 2.390 62.830 21.240 ;
      RECT 64.400 2.390 65.410 21.240 ;
      RECT 66.980 2.390 67.990 21.240 ;
      RECT 69.560 2.390 70.570 21.240 ;
      RECT 72.140 2.390 73.150 21.240 ;
      RECT 74.720 2.390 75.730 21.240 ;
      RECT 77.300 2.390 78.310 21.240 ;
      RECT 79.880 2.390 80.890 21.240 ;
      RECT 82.460 2.390 83.470 21.240 ;
      RECT 85.040 2.390 86.050 21.240 ;
      RECT 87.620 2.390 88.630 21.240 ;
      RECT 90.200 2.390 91.210 21.240 ;
      RECT 92.780 2.390 93.790 21.240 ;
      RECT 95.360 2.390 96.370 21.240 ;
      RECT 97.940 2.390 98.950 21.240 ;
      RECT 100.520 2.390 101.530 21.240 ;
      RECT 103.100 2.390 104.110 21.240 ;
      RECT 105.680 2.390 106.690 21.240 ;
      RECT 108.260 2.390 109.270 21.240 ;
      RECT 110.840 2.390 111.850 21.240 ;
      RECT 113.420 2.390 114.430 21.240 ;
      RECT 116.000 2.390 117.010 21.240 ;
      RECT 118.580 2.390 119.590 21.240 ;
      RECT 121.160 2.390 122.170 21.240 ;
      RECT 123.740 2.390 124.750 21.240 ;
      RECT 126.320 2.390 127.330 21.240 ;
      RECT 128.900 2.390 129.910 21.240 ;
      RECT 131.480 2.390 132.490 21.240 ;
      RECT 132.770 2.390 133.780 21.240 ;
      RECT 8.930 2.390 9.940 25.490 ;
      RECT 21.830 2.390 22.840 25.490 ;
      RECT 34.730 2.390 35.740 25.490 ;
      RECT 47.630 2.390 48.640 25.490 ;
      RECT 60.530 2.390 61.540 25.490 ;
      RECT 73.430 2.390 74.440 25.490 ;
      RECT 86.330 2.390 87.340 25.490 ;
      RECT 99.230 2.390 100.240 25.490 ;
      RECT 112.130 2.390 113.140 25.490 ;
      RECT 125.030 2.390 126.040 25.490 ;
      RECT 3.770 2.390 4.780 40.990 ;
      RECT 6.350 2.390 7.360 40.990 ;
      RECT 11.510 2.390 12.520 40.990 ;
      RECT 14.090 2.390 15.100 40.990 ;
      RECT 16.670 2.390 17.680 40.990 ;
      RECT 19.250 2.390 20.260 40.990 ;
      RECT 24.410 2.390 25.420 40.990 ;
      RECT 26.990 2.390 28.000 40.990 ;
      RECT 29.570 2.390 30.580 40.990 ;
      RECT 32.150 2.390 33.160 40.990 ;
      RECT 37.310 2.390 38.320 40.990 ;
      RECT 39.890 2.390 40.900 40.990 ;
      RECT 42.470 2.390 43.480 40.990 ;
      RECT 45.050 2.390 46.060 40.990 ;
      RECT 50.210 2.390 51.220 40.990 ;
      RECT 52.790 2.390 53.800 40.990 ;
      RECT 55.370 2.390 56.380 40.990 ;
      RECT 57.950 2.390 58.960 40.990 ;
      RECT 63.110 2.390 64.120 40.990 ;
      RECT 65.690 2.390 66.700 40.990 ;
      RECT 68.270 2.390 69.280 40.990 ;
      RECT 70.850 2.390 71.860 40.990 ;
      RECT 76.010 2.390 77.020 40.990 ;
      RECT 78.590 2.390 79.600 40.990 ;
      RECT 81.170 2.390 82.180 40.990 ;
      RECT 83.750 2.390 84.760 40.990 ;
      RECT 88.910 2.390 89.920 40.990 ;
      RECT 91.490 2.390 92.500 40.990 ;
      RECT 94.070 2.390 95.080 40.990 ;
      RECT 96.650 2.390 97.660 40.990 ;
      RECT 101.810 2.390 102.820 40.990 ;
      RECT 104.390 2.390 105.400 40.990 ;
      RECT 106.970 2.390 107.980 40.990 ;
      RECT 109.550 2.390 110.560 40.990 ;
      RECT 114.710 2.390 115.720 40.990 ;
      RECT 117.290 2.390 118.300 40.990 ;
      RECT 119.870 2.390 120.880 40.990 ;
      RECT 122.450 2.390 123.460 40.990 ;
      RECT 127.610 2.390 128.620 40.990 ;
      RECT 130.190 2.390 131.200 40.990 ;
    LAYER met2 ;
      RECT 3.375 1.190 131.595 2.090 ;
      RECT 1.190 2.390 2.200 21.240 ;
      RECT 2.480 2.390 3.490 21.240 ;
      RECT 5.060 2.390 6.070 21.240 ;
      RECT 7.640 2.390 8.650 21.240 ;
      RECT 10.220 2.390 11.230 21.240 ;
      RECT 12.800 2.390 13.810 21.240 ;
      RECT 15.380 2.390 16.390 21.240 ;
      RECT 17.960 2.390 18.970 21.240 ;
      RECT 20.540 2.390 21.550 21.240 ;
      RECT 23.120 2.390 24.130 21.240 ;
      RECT 25.700 2.390 26.710 21.240 ;
      RECT 28.280 2.390 29.290 21.240 ;
      RECT 30.860 2.390 31.870 21.240 ;
      RECT 33.440 2.390 34.450 21.240 ;
      RECT 36.020 2.390 37.030 21.240 ;
      RECT 38.600 2.390 39.610 21.240 ;
      RECT 41.180 2.390 42.190 21.240 ;
      RECT 43.760 2.390 44.770 21.240 ;
      RECT 46.340 2.390 47.350 21.240 ;
      RECT 48.920 2.390 49.930 21.240 ;
      RECT 51.500 2.390 52.510 21.240 ;
      RECT 54.080 2.390 55.090 21.240 ;
      RECT 56.660 2.390 57.670 21.240 ;
      RECT 59.240 2.390 60.250 21.240 ;
      RECT 61.820 2.390 62.830 21.240 ;
      RECT 64.400 2.390 65.410 21.240 ;
      RECT 66.980 2.390 67.990 21.240 ;
      RECT 69.560 2.390 70.570 21.240 ;
      RECT 72.140 2.390 73.150 21.240 ;
      RECT 74.720 2.390 75.730 21.240 ;
      RECT 77.300 2.390 78.310 21.240 ;
      RECT 79.880 2.390 80.890 21.240 ;
      RECT 82.460 2.390 83.470 21.240 ;
      RECT 85.040 2.390 86.050 21.240 ;
      RECT 87.620 2.390 88.630 21.240 ;
      RECT 90.200 2.390 91.210 21.240 ;
      RECT 92.780 2.390 93.790 21.240 ;
      RECT 95.360 2.390 96.370 21.240 ;
      RECT 97.940 2.390 98.950 21.240 ;
      RECT 100.520 2.390 101.530 21.240 ;
      RECT 103.100 2.390 104.110 21.240 ;
      RECT 105.680 2.390 106.690 21.240 ;
      RECT 108.260 2.390 109.270 21.240 ;
      RECT 110.840 2.390 111.850 21.240 ;
      RECT 113.420 2.390 114.430 21.240 ;
      RECT 116.000 2.390 117.010 21.240 ;
      RECT 118.580 2.390 119.590 21.240 ;
      RECT 121.160 2.390 122.170 21.240 ;
      RECT 123.740 2.390 124.750 21.240 ;
      RECT 126.320 2.390 127.330 21.240 ;
      RECT 128.900 2.390 129.910 21.240 ;
      RECT 131.480 2.390 132.490 21.240 ;
      RECT 132.770 2.390 133.780 21.240 ;
      RECT 8.930 2.390 9.940 25.490 ;
      RECT 21.830 2.390 22.840 25.490 ;
      RECT 34.730 2.390 35.740 25.490 ;
      RECT 47.630 2.390 48.640 25.490 ;
      RECT 60.530 2.390 61.540 25.490 ;
      RECT 73.430 2.390 74.440 25.490 ;
      RECT 86.330 2.390 87.340 25.490 ;
      RECT 99.230 2.390 100.240 25.490 ;
      RECT 112.130 2.390 113.140 25.490 ;
      RECT 125.030 2.390 126.040 25.490 ;
      RECT 3.770 2.390 4.780 40.990 ;
      RECT 6.350 2.390 7.360 40.990 ;
      RECT 11.510 2.390 12.520 40.990 ;
      RECT 14.090 2.390 15.100 40.990 ;
      RECT 16.670 2.390 17.680 40.990 ;
      RECT 19.250 2.390 20.260 40.990 ;
      RECT 24.410 2.390 25.420 40.990 ;
      RECT 26.990 2.390 28.000 40.990 ;
      RECT 29.570 2.390 30.580 40.990 ;
      RECT 32.150 2.390 33.160 40.990 ;
      RECT 37.310 2.390 38.320 40.990 ;
      RECT 39.890 2.390 40.900 40.990 ;
      RECT 42.470 2.390 43.480 40.990 ;
      RECT 45.050 2.390 46.060 40.990 ;
      RECT 50.210 2.390 51.220 40.990 ;
      RECT 52.790 2.390 53.800 40.990 ;
      RECT 55.370 2.390 56.380 40.990 ;
      RECT 57.950 2.390 58.960 40.990 ;
      RECT 63.110 2.390 64.120 40.990 ;
      RECT 65.690 2.390 66.700 40.990 ;
      RECT 68.270 2.390 69.280 40.990 ;
      RECT 70.850 2.390 71.860 40.990 ;
      RECT 76.010 2.390 77.020 40.990 ;
      RECT 78.590 2.390 79.600 40.990 ;
      RECT 81.170 2.390 82.180 40.990 ;
      RECT 83.750 2.390 84.760 40.990 ;
      RECT 88.910 2.390 89.920 40.990 ;
      RECT 91.490 2.390 92.500 40.990 ;
      RECT 94.070 2.390 95.080 40.990 ;
      RECT 96.650 2.390 97.660 40.990 ;
      RECT 101.810 2.390 102.820 40.990 ;
      RECT 104.390 2.390 105.400 40.990 ;
      RECT 106.970 2.390 107.980 40.990 ;
      RECT 109.550 2.390 110.560 40.990 ;
      RECT 114.710 2.390 115.720 40.990 ;
      RECT 117.290 2.390 118.300 40.990 ;
      RECT 119.870 2.390 120.880 40.990 ;
      RECT 122.450 2.390 123.460 40.990 ;
      RECT 127.610 2.390 128.620 40.990 ;
      RECT 130.190 2.390 131.200 40.990 ;
    LAYER met3 ;
      RECT 1.190 2.490 133.780 21.240 ;
      RECT 1.190 21.740 133.780 25.490 ;
      RECT 1.190 25.990 133.780 40.990 ;
    LAYER met4 ;
      RECT 66.985 40.990 67.985 42.180 ;
  END
END out_nmos

END LIBRARY
