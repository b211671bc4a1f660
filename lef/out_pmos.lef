# out_pmos, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO out_pmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN out_pmos 0 0 ;
  SIZE 113.055 BY 106.260 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 3.340 56.880 110.610 71.880 ;
      LAYER met4 ;
        RECT 56.475 105.260 57.475 106.260 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 3.340 52.630 110.610 56.380 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.430 2.430 108.005 3.330 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 3.340 33.380 110.610 52.130 ;
      LAYER met1 ;
        RECT 1.420 1.420 111.635 1.830 ;
      LAYER met1 ;
        RECT 1.420 103.430 111.635 103.840 ;
      LAYER met1 ;
        RECT 1.420 1.830 1.830 103.430 ;
      LAYER met1 ;
        RECT 111.225 1.830 111.635 103.430 ;
    END
  END S
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 112.875 0.590 ;
      LAYER met1 ;
        RECT 0.180 104.670 112.875 105.080 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 104.670 ;
      LAYER met1 ;
        RECT 112.465 0.590 112.875 104.670 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 6.115 3.000 107.835 3.330 ;
      RECT 3.510 3.000 4.785 3.330 ;
      RECT 3.510 3.330 4.390 101.585 ;
      RECT 5.010 3.675 5.890 101.585 ;
      RECT 7.300 3.675 8.180 101.585 ;
      RECT 9.590 3.675 10.470 101.585 ;
      RECT 11.880 3.675 12.760 101.585 ;
      RECT 14.170 3.675 15.050 101.585 ;
      RECT 16.460 3.675 17.340 101.585 ;
      RECT 18.750 3.675 19.630 101.585 ;
      RECT 21.040 3.675 21.920 101.585 ;
      RECT 23.330 3.675 24.210 101.585 ;
      RECT 25.620 3.675 26.500 101.585 ;
      RECT 27.910 3.675 28.790 101.585 ;
      RECT 30.200 3.675 31.080 101.585 ;
      RECT 32.490 3.675 33.370 101.585 ;
      RECT 34.780 3.675 35.660 101.585 ;
      RECT 37.070 3.675 37.950 101.585 ;
      RECT 39.360 3.675 40.240 101.585 ;
      RECT 41.650 3.675 42.530 101.585 ;
      RECT 43.940 3.675 44.820 101.585 ;
      RECT 46.230 3.675 47.110 101.585 ;
      RECT 48.520 3.675 49.400 101.585 ;
      RECT 50.810 3.675 51.690 101.585 ;
      RECT 53.100 3.675 53.980 101.585 ;
      RECT 55.390 3.675 56.270 101.585 ;
      RECT 57.680 3.675 58.560 101.585 ;
      RECT 59.970 3.675 60.850 101.585 ;
      RECT 62.260 3.675 63.140 101.585 ;
      RECT 64.550 3.675 65.430 101.585 ;
      RECT 66.840 3.675 67.720 101.585 ;
      RECT 69.130 3.675 70.010 101.585 ;
      RECT 71.420 3.675 72.300 101.585 ;
      RECT 73.710 3.675 74.590 101.585 ;
      RECT 76.000 3.675 76.880 101.585 ;
      RECT 78.290 3.675 79.170 101.585 ;
      RECT 80.580 3.675 81.460 101.585 ;
      RECT 82.870 3.675 83.750 101.585 ;
      RECT 85.160 3.675 86.040 101.585 ;
      RECT 87.450 3.675 88.330 101.585 ;
      RECT 89.740 3.675 90.620 101.585 ;
      RECT 92.030 3.675 92.910 101.585 ;
      RECT 94.320 3.675 95.200 101.585 ;
      RECT 96.610 3.675 97.490 101.585 ;
      RECT 98.900 3.675 99.780 101.585 ;
      RECT 101.190 3.675 102.070 101.585 ;
      RECT 103.480 3.675 104.360 101.585 ;
      RECT 105.770 3.675 106.650 101.585 ;
      RECT 108.060 3.675 108.940 101.585 ;
      RECT 109.165 3.000 110.440 3.330 ;
      RECT 109.560 3.330 110.440 101.585 ;
      RECT 6.510 3.610 6.680 101.650 ;
      RECT 8.800 3.610 8.970 101.650 ;
      RECT 11.090 3.610 11.260 101.650 ;
      RECT 13.380 3.610 13.550 101.650 ;
      RECT 15.670 3.610 15.840 101.650 ;
      RECT 17.960 3.610 18.130 101.650 ;
      RECT 20.250 3.610 20.420 101.650 ;
      RECT 22.540 3.610 22.710 101.650 ;
      RECT 24.830 3.610 25.000 101.650 ;
      RECT 27.120 3.610 27.290 101.650 ;
      RECT 29.410 3.610 29.580 101.650 ;
      RECT 31.700 3.610 31.870 101.650 ;
      RECT 33.990 3.610 34.160 101.650 ;
      RECT 36.280 3.610 36.450 101.650 ;
      RECT 38.570 3.610 38.740 101.650 ;
      RECT 40.860 3.610 41.030 101.650 ;
      RECT 43.150 3.610 43.320 101.650 ;
      RECT 45.440 3.610 45.610 101.650 ;
      RECT 47.730 3.610 47.900 101.650 ;
      RECT 50.020 3.610 50.190 101.650 ;
      RECT 52.310 3.610 52.480 101.650 ;
      RECT 54.600 3.610 54.770 101.650 ;
      RECT 56.890 3.610 57.060 101.650 ;
      RECT 59.180 3.610 59.350 101.650 ;
      RECT 61.470 3.610 61.640 101.650 ;
      RECT 63.760 3.610 63.930 101.650 ;
      RECT 66.050 3.610 66.220 101.650 ;
      RECT 68.340 3.610 68.510 101.650 ;
      RECT 70.630 3.610 70.800 101.650 ;
      RECT 72.920 3.610 73.090 101.650 ;
      RECT 75.210 3.610 75.380 101.650 ;
      RECT 77.500 3.610 77.670 101.650 ;
      RECT 79.790 3.610 79.960 101.650 ;
      RECT 82.080 3.610 82.250 101.650 ;
      RECT 84.370 3.610 84.540 101.650 ;
      RECT 86.660 3.610 86.830 101.650 ;
      RECT 88.950 3.610 89.120 101.650 ;
      RECT 91.240 3.610 91.410 101.650 ;
      RECT 93.530 3.610 93.700 101.650 ;
      RECT 95.820 3.610 95.990 101.650 ;
      RECT 98.110 3.610 98.280 101.650 ;
      RECT 100.400 3.610 100.570 101.650 ;
      RECT 102.690 3.610 102.860 101.650 ;
      RECT 104.980 3.610 105.150 101.650 ;
      RECT 107.270 3.610 107.440 101.650 ;
      RECT 6.115 101.930 107.835 102.260 ;
      RECT 1.420 1.420 111.635 1.830 ;
      RECT 1.420 1.830 1.830 103.430 ;
      RECT 111.225 1.830 111.635 103.430 ;
      RECT 1.420 103.430 111.635 103.840 ;
      RECT 0.180 0.180 112.875 0.590 ;
      RECT 0.180 0.590 0.590 104.670 ;
      RECT 112.465 0.590 112.875 104.670 ;
      RECT 0.180 104.670 112.875 105.080 ;
    LAYER met1 ;
      RECT 3.340 3.630 4.560 101.630 ;
      RECT 4.840 3.630 6.060 101.630 ;
      RECT 6.340 3.630 6.850 101.630 ;
      RECT 7.130 3.630 8.350 101.630 ;
      RECT 8.630 3.630 9.140 101.630 ;
      RECT 9.420 3.630 10.640 101.630 ;
      RECT 10.920 3.630 11.430 101.630 ;
      RECT 11.710 3.630 12.930 101.630 ;
      RECT 13.210 3.630 13.720 101.630 ;
      RECT 14.000 3.630 15.220 101.630 ;
      RECT 15.500 3.630 16.010 101.630 ;
      RECT 16.290 3.630 17.510 101.630 ;
      RECT 17.790 3.630 18.300 101.630 ;
      RECT 18.580 3.630 19.800 101.630 ;
      RECT 20.080 3.630 20.590 101.630 ;
      RECT 20.870 3.630 22.090 101.630 ;
      RECT 22.370 3.630 22.880 101.630 ;
      RECT 23.160 3.630 24.380 101.630 ;
      RECT 24.660 3.630 25.170 101.630 ;
      RECT 25.450 3.630 26.670 101.630 ;
      RECT 26.950 3.630 27.460 101.630 ;
      RECT 27.740 3.630 28.960 101.630 ;
      RECT 29.240 3.630 29.750 101.630 ;
      RECT 30.030 3.630 31.250 101.630 ;
      RECT 31.530 3.630 32.040 101.630 ;
      RECT 32.320 3.630 33.540 101.630 ;
      RECT 33.820 3.630 34.330 101.630 ;
      RECT 34.610 3.630 35.830 101.630 ;
      RECT 36.110 3.630 36.620 101.630 ;
      RECT 36.900 3.630 38.120 101.630 ;
      RECT 38.400 3.630 38.910 101.630 ;
      RECT 39.190 3.630 40.410 101.630 ;
      RECT 40.690 3.630 41.200 101.630 ;
      RECT 41.480 3.630 42.700 101.630 ;
      RECT 42.980 3.630 43.490 101.630 ;
      RECT 43.770 3.630 44.990 101.630 ;
      RECT 45.270 3.630 45.780 101.630 ;
      RECT 46.060 3.630 47.280 101.630 ;
      RECT 47.560 3.630 48.070 101.630 ;
      RECT 48.350 3.630 49.570 101.630 ;
      RECT 49.850 3.630 50.360 101.630 ;
      RECT 50.640 3.630 51.860 101.630 ;
      RECT 52.140 3.630 52.650 101.630 ;
      RECT 52.930 3.630 54.150 101.630 ;
      RECT 54.430 3.630 54.940 101.630 ;
      RECT 55.220 3.630 56.440 101.630 ;
      RECT 56.720 3.630 57.230 101.630 ;
      RECT 57.510 3.630 58.730 101.630 ;
      RECT 59.010 3.630 59.520 101.630 ;
      RECT 59.800 3.630 61.020 101.630 ;
      RECT 61.300 3.630 61.810 101.630 ;
      RECT 62.090 3.630 63.310 101.630 ;
      RECT 63.590 3.630 64.100 101.630 ;
      RECT 64.380 3.630 65.600 101.630 ;
      RECT 65.880 3.630 66.390 101.630 ;
      RECT 66.670 3.630 67.890 101.630 ;
      RECT 68.170 3.630 68.680 101.630 ;
      RECT 68.960 3.630 70.180 101.630 ;
      RECT 70.460 3.630 70.970 101.630 ;
      RECT 71.250 3.630 72.470 101.630 ;
      RECT 72.750 3.630 73.260 101.630 ;
      RECT 73.540 3.630 74.760 101.630 ;
      RECT 75.040 3.630 75.550 101.630 ;
      RECT 75.830 3.630 77.050 101.630 ;
      RECT 77.330 3.630 77.840 101.630 ;
      RECT 78.120 3.630 79.340 101.630 ;
      RECT 79.620 3.630 80.130 101.630 ;
      RECT 80.410 3.630 81.630 101.630 ;
      RECT 81.910 3.630 82.420 101.630 ;
      RECT 82.700 3.630 83.920 101.630 ;
      RECT 84.200 3.630 84.710 101.630 ;
      RECT 84.990 3.630 86.210 101.630 ;
      RECT 86.490 3.630 87.000 101.630 ;
      RECT 87.280 3.630 88.500 101.630 ;
      RECT 88.780 3.630 89.290 101.630 ;
      RECT 89.570 3.630 90.790 101.630 ;
      RECT 91.070 3.630 91.580 101.630 ;
      RECT 91.860 3.630 93.080 101.630 ;
      RECT 93.360 3.630 93.870 101.630 ;
      RECT 94.150 3.630 95.370 101.630 ;
      RECT 95.650 3.630 96.160 101.630 ;
      RECT 96.440 3.630 97.660 101.630 ;
      RECT 97.940 3.630 98.450 101.630 ;
      RECT 98.730 3.630 99.950 101.630 ;
      RECT 100.230 3.630 100.740 101.630 ;
      RECT 101.020 3.630 102.240 101.630 ;
      RECT 102.520 3.630 103.030 101.630 ;
      RECT 103.310 3.630 104.530 101.630 ;
      RECT 104.810 3.630 105.320 101.630 ;
      RECT 105.600 3.630 106.820 101.630 ;
      RECT 107.100 3.630 107.610 101.630 ;
      RECT 107.890 3.630 109.110 101.630 ;
      RECT 109.390 3.630 110.610 101.630 ;
      RECT 2.430 2.430 108.005 3.330 ;
      RECT 2.430 3.330 2.940 101.930 ;
      RECT 2.430 101.930 108.005 102.830 ;
    LAYER met2 ;
      RECT 3.340 3.630 4.560 101.630 ;
      RECT 4.840 3.630 6.060 101.630 ;
      RECT 6.340 3.630 6.850 101.630 ;
      RECT 7.130 3.630 8.350 101.630 ;
      RECT 8.630 3.630 9.140 101.630 ;
      RECT 9.420 3.630 10.640 101.630 ;
      RECT 10.920 3.630 11.430 101.630 ;
      RECT 11.710 3.630 12.930 101.630 ;
      RECT 13.210 3.630 13.720 101.630 ;
      RECT 14.000 3.630 15.220 101.630 ;
      RECT 15.500 3.630 16.010 101.630 ;
      RECT 16.290 3.630 17.510 101.630 ;
      RECT 17.790 3.630 18.300 101.630 ;
      RECT 18.580 3.630 19.800 101.630 ;
      RECT 20.080 3.630 20.590 101.630 ;
      RECT 20.870 3.630 22.090 101.630 ;
      RECT 22.370 3.630 22.880 101.630 ;
      RECT 23.160 3.630 24.380 101.630 ;
      RECT 24.660 3.630 25.170 101.630 ;
      RECT 25.450 3.630 26.670 101.630 ;
      RECT 26.950 3.630 27.460 101.630 ;
      RECT 27.740 3.630 28.960 101.630 ;
      RECT 29.240 3.630 29.750 101.630 ;
      RECT 30.030 3.630 31.250 101.630 ;
      RECT 31.530 3.630 32.040 101.630 ;
      RECT 32.320 3.630 33.540 101.630 ;
      RECT 33.820 3.630 34.330 101.630 ;
      RECT 34.610 3.630 35.830 101.630 ;
      RECT 36.110 3.630 36.620 101.630 ;
      RECT 36.900 3.630 38.120 101.630 ;
      RECT 38.400 3.630 38.910 101.630 ;
      RECT 39.190 3.630 40.410 101.630 ;
      RECT 40.690 3.630 41.200 101.630 ;
      RECT 41.480 3.630 42.700 101.630 ;
      RECT 42.980 3.630 43.490 101.630 ;
      RECT 43.770 3.630 44.990 101.630 ;
      RECT 45.270 3.630 45.780 101.630 ;
      RECT 46.060 3.630 47.280 101.630 ;
      RECT 47.560 3.630 48.070 101.630 ;
      RECT 48.350 3.630 49.570 101.630 ;
      RECT 49.850 3.630 50.360 101.630 ;
      RECT 50.640 3.630 51.860 101.630 ;
      RECT 52.140 3.630 52.650 101.630 ;
      RECT 52.930 3.630 54.150 101.630 ;
      RECT 54.430 3.630 54.940 101.630 ;
      RECT 55.220 3.630 56.440 101.630 ;
      RECT 56.720 3.630 57.230 101.630 ;
      RECT 57.510 3.630 58.730 101.630 ;
      RECT 59.010 3.630 59.520 101.630 ;
      RECT 59.800 3.630 61.020 101.630 ;
      RECT 61.300 3.630 61.810 101.630 ;
      RECT 62.090 3.630 63.310 101.630 ;
      RECT 63.590 3.630 64.100 101.630 ;
      RECT 64.380 3.630 65.600 101.630 ;
      RECT 65.880 3.630 66.390 101.630 ;
      RECT 66.670 3.630 67.890 101.630 ;
      RECT 68.170 3.630 68.680 101.630 ;
      RECT 68.960 3.630 70.180 101.630 ;
      RECT 70.460 3.630 70.970 101.630 ;
      RECT 71.250 3.630 72.470 101.630 ;
      RECT 72.750 3.630 73.260 101.630 ;
      RECT 73.540 3.630 74.760 101.630 ;
      RECT 75.040 3.630 75.550 101.630 ;
      RECT 75.830 3.630 77.050 101.630 ;
      RECT 77.330 3.630 77.840 101.630 ;
      RECT 78.120 3.630 79.340 101.630 ;
      RECT 79.620 3.630 80.130 101.630 ;
      RECT 80.410 3.630 81.630 101.630 ;
      RECT 81.910 3.630 82.420 101.630 ;
      RECT 82.700 3.630 83.920 101.630 ;
      RECT 84.200 3.630 84.710 101.630 ;
      RECT 84.990 3.630 86.210 101.630 ;
      RECT 86.490 3.630 87.000 101.630 ;
      RECT 87.280 3.630 88.500 101.630 ;
      RECT 88.780 3.630 89.290 101.630 ;
      RECT 89.570 3.630 90.790 101.630 ;
      RECT 91.070 3.630 91.580 101.630 ;
      RECT 91.860 3.630 93.080 101.630 ;
      RECT 93.360 3.630 93.870 101.630 ;
      RECT 94.150 3.630 95.370 101.630 ;
      RECT 95.650 3.630 96.160 101.630 ;
      RECT 96.440 3.630 97.660 101.630 ;
      RECT 97.940 3.630 98.450 101.630 ;
      RECT 98.730 3.630 99.950 101.630 ;
      RECT 100.230 3.630 100.740 101.630 ;
      RECT 101.020 3.630 102.240 101.630 ;
      RECT 102.520 3.630 103.030 101.630 ;
      RECT 103.310 3.630 104.530 101.630 ;
      RECT 104.810 3.630 105.320 101.630 ;
      RECT 105.600 3.630 106.820 101.630 ;
      RECT 107.100 3.630 107.610 101.630 ;
      RECT 107.890 3.630 109.110 101.630 ;
      RECT 109.390 3.630 110.610 101.630 ;
      RECT 2.430 2.430 108.005 3.330 ;
      RECT 2.430 3.330 2.940 101.930 ;
      RECT 2.430 101.930 108.005 102.830 ;
    LAYER met3 ;
      RECT 3.340 33.380 110.610 52.130 ;
      RECT 3.340 52.630 110.610 56.380 ;
      RECT 3.340 56.880 110.610 71.880 ;
      RECT 2.430 3.330 2.940 101.930 ;
      RECT 2.430 101.930 108.005 102.830 ;
    LAYER met4 ;
      RECT 56.475 71.880 57.475 105.260 ;
  END
END out_pmos

END LIBRARY
