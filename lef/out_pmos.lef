# out_pmos, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO out_pmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN out_pmos 0 0 ;
  SIZE 180.670 BY 66.050 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 47.675 178.280 62.675 ;
      LAYER met4 ;
        RECT 89.835 65.050 90.835 66.050 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 43.425 178.280 47.175 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.575 2.375 177.095 3.275 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.390 24.175 178.280 42.925 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.365 1.365 179.305 1.775 ;
      LAYER met1 ;
        RECT 1.365 63.275 179.305 63.685 ;
      LAYER met1 ;
        RECT 1.365 1.775 1.775 63.275 ;
      LAYER met1 ;
        RECT 178.895 1.775 179.305 63.275 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 180.545 0.535 ;
      LAYER met1 ;
        RECT 0.125 64.515 180.545 64.925 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 64.515 ;
      LAYER met1 ;
        RECT 180.135 0.535 180.545 64.515 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 3.745 2.945 176.925 3.275 ;
      RECT 90.250 3.555 90.420 23.595 ;
      RECT 1.365 1.365 179.305 1.775 ;
      RECT 1.365 1.775 1.775 23.975 ;
      RECT 178.895 1.775 179.305 23.975 ;
      RECT 1.365 23.975 179.305 24.385 ;
      RECT 1.365 24.385 1.775 63.275 ;
      RECT 178.895 24.385 179.305 63.275 ;
      RECT 1.365 63.275 179.305 63.685 ;
      RECT 0.125 0.125 180.545 0.535 ;
      RECT 0.125 0.535 0.535 64.515 ;
      RECT 180.135 0.535 180.545 64.515 ;
      RECT 0.125 64.515 180.545 64.925 ;
      RECT 4.930 3.555 5.100 23.595 ;
      RECT 5.720 3.555 5.890 23.595 ;
      RECT 6.510 3.555 6.680 23.595 ;
      RECT 7.300 3.555 7.470 23.595 ;
      RECT 8.090 3.555 8.260 23.595 ;
      RECT 8.880 3.555 9.050 23.595 ;
      RECT 9.670 3.555 9.840 23.595 ;
      RECT 10.460 3.555 10.630 23.595 ;
      RECT 11.250 3.555 11.420 23.595 ;
      RECT 12.040 3.555 12.210 23.595 ;
      RECT 12.830 3.555 13.000 23.595 ;
      RECT 13.620 3.555 13.790 23.595 ;
      RECT 14.410 3.555 14.580 23.595 ;
      RECT 15.200 3.555 15.370 23.595 ;
      RECT 15.990 3.555 16.160 23.595 ;
      RECT 16.780 3.555 16.950 23.595 ;
      RECT 17.570 3.555 17.740 23.595 ;
      RECT 18.360 3.555 18.530 23.595 ;
      RECT 19.150 3.555 19.320 23.595 ;
      RECT 19.940 3.555 20.110 23.595 ;
      RECT 20.730 3.555 20.900 23.595 ;
      RECT 21.520 3.555 21.690 23.595 ;
      RECT 22.310 3.555 22.480 23.595 ;
      RECT 23.100 3.555 23.270 23.595 ;
      RECT 23.890 3.555 24.060 23.595 ;
      RECT 24.680 3.555 24.850 23.595 ;
      RECT 25.470 3.555 25.640 23.595 ;
      RECT 26.260 3.555 26.430 23.595 ;
      RECT 27.050 3.555 27.220 23.595 ;
      RECT 27.840 3.555 28.010 23.595 ;
      RECT 28.630 3.555 28.800 23.595 ;
      RECT 29.420 3.555 29.590 23.595 ;
      RECT 30.210 3.555 30.380 23.595 ;
      RECT 31.000 3.555 31.170 23.595 ;
      RECT 31.790 3.555 31.960 23.595 ;
      RECT 32.580 3.555 32.750 23.595 ;
      RECT 33.370 3.555 33.540 23.595 ;
      RECT 34.160 3.555 34.330 23.595 ;
      RECT 34.950 3.555 35.120 23.595 ;
      RECT 35.740 3.555 35.910 23.595 ;
      RECT 36.530 3.555 36.700 23.595 ;
      RECT 37.320 3.555 37.490 23.595 ;
      RECT 38.110 3.555 38.280 23.595 ;
      RECT 38.900 3.555 39.070 23.595 ;
      RECT 39.690 3.555 39.860 23.595 ;
      RECT 40.480 3.555 40.650 23.595 ;
      RECT 41.270 3.555 41.440 23.595 ;
      RECT 42.060 3.555 42.230 23.595 ;
      RECT 42.850 3.555 43.020 23.595 ;
      RECT 43.640 3.555 43.810 23.595 ;
      RECT 44.430 3.555 44.600 23.595 ;
      RECT 45.220 3.555 45.390 23.595 ;
      RECT 46.010 3.555 46.180 23.595 ;
      RECT 46.800 3.555 46.970 23.595 ;
      RECT 47.590 3.555 47.760 23.595 ;
      RECT 48.380 3.555 48.550 23.595 ;
      RECT 49.170 3.555 49.340 23.595 ;
      RECT 49.960 3.555 50.130 23.595 ;
      RECT 50.750 3.555 50.920 23.595 ;
      RECT 51.540 3.555 51.710 23.595 ;
      RECT 52.330 3.555 52.500 23.595 ;
      RECT 53.120 3.555 53.290 23.595 ;
      RECT 53.910 3.555 54.080 23.595 ;
      RECT 54.700 3.555 54.870 23.595 ;
      RECT 55.490 3.555 55.660 23.595 ;
      RECT 56.280 3.555 56.450 23.595 ;
      RECT 57.070 3.555 57.240 23.595 ;
      RECT 57.860 3.555 58.030 23.595 ;
      RECT 58.650 3.555 58.820 23.595 ;
      RECT 59.440 3.555 59.610 23.595 ;
      RECT 60.230 3.555 60.400 23.595 ;
      RECT 61.020 3.555 61.190 23.595 ;
      RECT 61.810 3.555 61.980 23.595 ;
      RECT 62.600 3.555 62.770 23.595 ;
      RECT 63.390 3.555 63.560 23.595 ;
      RECT 64.180 3.555 64.350 23.595 ;
      RECT 64.970 3.555 65.140 23.595 ;
      RECT 65.760 3.555 65.930 23.595 ;
      RECT 66.550 3.555 66.720 23.595 ;
      RECT 67.340 3.555 67.510 23.595 ;
      RECT 68.130 3.555 68.300 23.595 ;
      RECT 68.920 3.555 69.090 23.595 ;
      RECT 69.710 3.555 69.880 23.595 ;
      RECT 70.500 3.555 70.670 23.595 ;
      RECT 71.290 3.555 71.460 23.595 ;
      RECT 72.080 3.555 72.250 23.595 ;
      RECT 72.870 3.555 73.040 23.595 ;
      RECT 73.660 3.555 73.830 23.595 ;
      RECT 74.450 3.555 74.620 23.595 ;
      RECT 75.240 3.555 75.410 23.595 ;
      RECT 76.030 3.555 76.200 23.595 ;
      RECT 76.820 3.555 76.990 23.595 ;
      RECT 77.610 3.555 77.780 23.595 ;
      RECT 78.400 3.555 78.570 23.595 ;
      RECT 79.190 3.555 79.360 23.595 ;
      RECT 79.980 3.555 80.150 23.595 ;
      RECT 80.770 3.555 80.940 23.595 ;
      RECT 81.560 3.555 81.730 23.595 ;
      RECT 82.350 3.555 82.520 23.595 ;
      RECT 83.140 3.555 83.310 23.595 ;
      RECT 83.930 3.555 84.100 23.595 ;
      RECT 84.720 3.555 84.890 23.595 ;
      RECT 85.510 3.555 85.680 23.595 ;
      RECT 86.300 3.555 86.470 23.595 ;
      RECT 87.090 3.555 87.260 23.595 ;
      RECT 87.880 3.555 88.050 23.595 ;
      RECT 88.670 3.555 88.840 23.595 ;
      RECT 89.460 3.555 89.630 23.595 ;
      RECT 2.560 2.945 3.125 3.275 ;
      RECT 2.560 3.275 2.730 23.595 ;
      RECT 3.350 3.555 3.520 23.595 ;
      RECT 4.140 3.555 4.310 23.595 ;
      RECT 92.620 3.555 92.790 23.595 ;
      RECT 93.410 3.555 93.580 23.595 ;
      RECT 94.200 3.555 94.370 23.595 ;
      RECT 94.990 3.555 95.160 23.595 ;
      RECT 95.780 3.555 95.950 23.595 ;
      RECT 96.570 3.555 96.740 23.595 ;
      RECT 97.360 3.555 97.530 23.595 ;
      RECT 98.150 3.555 98.320 23.595 ;
      RECT 98.940 3.555 99.110 23.595 ;
      RECT 99.730 3.555 99.900 23.595 ;
      RECT 100.520 3.555 100.690 23.595 ;
      RECT 101.310 3.555 101.480 23.595 ;
      RECT 102.100 3.555 102.270 23.595 ;
      RECT 102.890 3.555 103.060 23.595 ;
      RECT 103.680 3.555 103.850 23.595 ;
      RECT 104.470 3.555 104.640 23.595 ;
      RECT 105.260 3.555 105.430 23.595 ;
      RECT 106.050 3.555 106.220 23.595 ;
      RECT 106.840 3.555 107.010 23.595 ;
      RECT 107.630 3.555 107.800 23.595 ;
      RECT 108.420 3.555 108.590 23.595 ;
      RECT 109.210 3.555 109.380 23.595 ;
      RECT 110.000 3.555 110.170 23.595 ;
      RECT 110.790 3.555 110.960 23.595 ;
      RECT 111.580 3.555 111.750 23.595 ;
      RECT 112.370 3.555 112.540 23.595 ;
      RECT 113.160 3.555 113.330 23.595 ;
      RECT 113.950 3.555 114.120 23.595 ;
      RECT 114.740 3.555 114.910 23.595 ;
      RECT 115.530 3.555 115.700 23.595 ;
      RECT 116.320 3.555 116.490 23.595 ;
      RECT 117.110 3.555 117.280 23.595 ;
      RECT 117.900 3.555 118.070 23.595 ;
      RECT 118.690 3.555 118.860 23.595 ;
      RECT 119.480 3.555 119.650 23.595 ;
      RECT 120.270 3.555 120.440 23.595 ;
      RECT 121.060 3.555 121.230 23.595 ;
      RECT 121.850 3.555 122.020 23.595 ;
      RECT 122.640 3.555 122.810 23.595 ;
      RECT 123.430 3.555 123.600 23.595 ;
      RECT 124.220 3.555 124.390 23.595 ;
      RECT 125.010 3.555 125.180 23.595 ;
      RECT 125.800 3.555 125.970 23.595 ;
      RECT 126.590 3.555 126.760 23.595 ;
      RECT 127.380 3.555 127.550 23.595 ;
      RECT 128.170 3.555 128.340 23.595 ;
      RECT 128.960 3.555 129.130 23.595 ;
      RECT 129.750 3.555 129.920 23.595 ;
      RECT 130.540 3.555 130.710 23.595 ;
      RECT 131.330 3.555 131.500 23.595 ;
      RECT 132.120 3.555 132.290 23.595 ;
      RECT 132.910 3.555 133.080 23.595 ;
      RECT 133.700 3.555 133.870 23.595 ;
      RECT 134.490 3.555 134.660 23.595 ;
      RECT 135.280 3.555 135.450 23.595 ;
      RECT 136.070 3.555 136.240 23.595 ;
      RECT 136.860 3.555 137.030 23.595 ;
      RECT 137.650 3.555 137.820 23.595 ;
      RECT 138.440 3.555 138.610 23.595 ;
      RECT 139.230 3.555 139.400 23.595 ;
      RECT 140.020 3.555 140.190 23.595 ;
      RECT 140.810 3.555 140.980 23.595 ;
      RECT 141.600 3.555 141.770 23.595 ;
      RECT 142.390 3.555 142.560 23.595 ;
      RECT 143.180 3.555 143.350 23.595 ;
      RECT 143.970 3.555 144.140 23.595 ;
      RECT 144.760 3.555 144.930 23.595 ;
      RECT 145.550 3.555 145.720 23.595 ;
      RECT 146.340 3.555 146.510 23.595 ;
      RECT 147.130 3.555 147.300 23.595 ;
      RECT 147.920 3.555 148.090 23.595 ;
      RECT 148.710 3.555 148.880 23.595 ;
      RECT 149.500 3.555 149.670 23.595 ;
      RECT 150.290 3.555 150.460 23.595 ;
      RECT 151.080 3.555 151.250 23.595 ;
      RECT 151.870 3.555 152.040 23.595 ;
      RECT 152.660 3.555 152.830 23.595 ;
      RECT 153.450 3.555 153.620 23.595 ;
      RECT 154.240 3.555 154.410 23.595 ;
      RECT 155.030 3.555 155.200 23.595 ;
      RECT 155.820 3.555 155.990 23.595 ;
      RECT 156.610 3.555 156.780 23.595 ;
      RECT 157.400 3.555 157.570 23.595 ;
      RECT 158.190 3.555 158.360 23.595 ;
      RECT 158.980 3.555 159.150 23.595 ;
      RECT 159.770 3.555 159.940 23.595 ;
      RECT 160.560 3.555 160.730 23.595 ;
      RECT 161.350 3.555 161.520 23.595 ;
      RECT 162.140 3.555 162.310 23.595 ;
      RECT 162.930 3.555 163.100 23.595 ;
      RECT 163.720 3.555 163.890 23.595 ;
      RECT 164.510 3.555 164.680 23.595 ;
      RECT 165.300 3.555 165.470 23.595 ;
      RECT 166.090 3.555 166.260 23.595 ;
      RECT 166.880 3.555 167.050 23.595 ;
      RECT 167.670 3.555 167.840 23.595 ;
      RECT 168.460 3.555 168.630 23.595 ;
      RECT 169.250 3.555 169.420 23.595 ;
      RECT 170.040 3.555 170.210 23.595 ;
      RECT 170.830 3.555 171.000 23.595 ;
      RECT 171.620 3.555 171.790 23.595 ;
      RECT 172.410 3.555 172.580 23.595 ;
      RECT 173.200 3.555 173.370 23.595 ;
      RECT 173.990 3.555 174.160 23.595 ;
      RECT 174.780 3.555 174.950 23.595 ;
      RECT 175.570 3.555 175.740 23.595 ;
      RECT 176.360 3.555 176.530 23.595 ;
      RECT 177.150 3.555 177.320 23.595 ;
      RECT 177.545 2.945 178.110 3.275 ;
      RECT 177.940 3.275 178.110 23.595 ;
      RECT 91.040 3.555 91.210 23.595 ;
      RECT 91.830 3.555 92.000 23.595 ;
    LAYER met1 ;
      RECT 3.575 2.375 177.095 3.275 ;
      RECT 2.390 3.575 2.900 42.925 ;
      RECT 3.180 3.575 3.690 42.925 ;
      RECT 4.760 3.575 5.270 42.925 ;
      RECT 6.340 3.575 6.850 42.925 ;
      RECT 7.920 3.575 8.430 42.925 ;
      RECT 9.500 3.575 10.010 42.925 ;
      RECT 11.080 3.575 11.590 42.925 ;
      RECT 12.660 3.575 13.170 42.925 ;
      RECT 14.240 3.575 14.750 42.925 ;
      RECT 15.820 3.575 16.330 42.925 ;
      RECT 17.400 3.575 17.910 42.925 ;
      RECT 18.980 3.575 19.490 42.925 ;
      RECT 20.560 3.575 21.070 42.925 ;
      RECT 22.140 3.575 22.650 42.925 ;
      RECT 23.720 3.575 24.230 42.925 ;
      RECT 25.300 3.575 25.810 42.925 ;
      RECT 26.880 3.575 27.390 42.925 ;
      RECT 28.460 3.575 28.970 42.925 ;
      RECT 30.040 3.575 30.550 42.925 ;
      RECT 31.620 3.575 32.130 42.925 ;
      RECT 33.200 3.575 33.710 42.925 ;
      RECT 34.780 3.575 35.290 42.925 ;
      RECT 36.360 3.575 36.870 42.925 ;
      RECT 37.940 3.575 38.450 42.925 ;
      RECT 39.520 3.575 40.030 42.925 ;
      RECT 41.100 3.575 41.610 42.925 ;
      RECT 42.680 3.575 43.190 42.925 ;
      RECT 44.260 3.575 44.770 42.925 ;
      RECT 45.840 3.575 46.350 42.925 ;
      RECT 47.420 3.575 47.930 42.925 ;
      RECT 49.000 3.575 49.510 42.925 ;
      RECT 50.580 3.575 51.090 42.925 ;
      RECT 52.160 3.575 52.670 42.925 ;
      RECT 53.740 3.575 54.250 42.925 ;
      RECT 55.320 3.575 55.830 42.925 ;
      RECT 56.900 3.575 57.410 42.925 ;
      RECT 58.480 3.575 58.990 42.925 ;
      RECT 60.060 3.575 60.570 42.925 ;
      RECT 61.640 3.575 62.150 42.925 ;
      RECT 63.220 3.575 63.730 42.925 ;
      RECT 64.800 3.575 65.310 42.925 ;
      RECT 66.380 3.575 66.890 42.925 ;
      RECT 67.960 3.575 68.470 42.925 ;
      RECT 69.540 3.575 70.050 42.925 ;
      RECT 71.120 3.575 71.630 42.925 ;
      RECT 72.700 3.575 73.210 42.925 ;
      RECT 74.280 3.575 74.790 42.925 ;
      RECT 75.860 3.575 76.370 42.925 ;
      RECT 77.440 3.575 77.950 42.925 ;
      RECT 79.020 3.575 79.530 42.925 ;
      RECT 80.600 3.575 81.110 42.925 ;
      RECT 82.180 3.575 82.690 42.925 ;
      RECT 83.760 3.575 84.270 42.925 ;
      RECT 85.340 3.575 85.850 42.925 ;
      RECT 86.920 3.575 87.430 42.925 ;
      RECT 88.500 3.575 89.010 42.925 ;
      RECT 90.080 3.575 90.590 42.925 ;
      RECT 91.660 3.575 92.170 42.925 ;
      RECT 93.240 3.575 93.750 42.925 ;
      RECT 94.820 3.575 95.330 42.925 ;
      RECT 96.400 3.575 96.910 42.925 ;
      RECT 97.980 3.575 98.490 42.925 ;
      RECT 99.560 3.575 100.070 42.925 ;
      RECT 101.140 3.575 101.650 42.925 ;
      RECT 102.720 3.575 103.230 42.925 ;
      RECT 104.300 3.575 104.810 42.925 ;
      RECT 105.880 3.575 106.390 42.925 ;
      RECT 107.460 3.575 107.970 42.925 ;
      RECT 109.040 3.575 109.550 42.925 ;
      RECT 110.620 3.575 111.130 42.925 ;
      RECT 112.200 3.575 112.710 42.925 ;
      RECT 113.780 3.575 114.290 42.925 ;
      RECT 115.360 3.575 115.870 42.925 ;
      RECT 116.940 3.575 117.450 42.925 ;
      RECT 118.520 3.575 119.030 42.925 ;
      RECT 120.100 3.575 120.610 42.925 ;
      RECT 121.680 3.575 122.190 42.925 ;
      RECT 123.260 3.575 123.770 42.925 ;
      RECT 124.840 3.575 125.350 42.925 ;
      RECT 126.420 3.575 126.930 42.925 ;
      RECT 128.000 3.575 128.510 42.925 ;
      RECT 129.580 3.575 130.090 42.925 ;
      RECT 131.160 3.575 131.670 42.925 ;
      RECT 132.740 3.575 133.250 42.925 ;
      RECT 134.320 3.575 134.830 42.925 ;
      RECT 135.900 3.575 136.410 42.925 ;
      RECT 137.480 3.575 137.990 42.925 ;
      RECT 139.060 3.575 139.570 42.925 ;
      RECT 140.640 3.575 141.150 42.925 ;
      RECT 142.220 3.575 142.730 42.925 ;
      RECT 143.800 3.575 144.310 42.925 ;
      RECT 145.380 3.575 145.890 42.925 ;
      RECT 146.960 3.575 147.470 42.925 ;
      RECT 148.540 3.575 149.050 42.925 ;
      RECT 150.120 3.575 150.630 42.925 ;
      RECT 151.700 3.575 152.210 42.925 ;
      RECT 153.280 3.575 153.790 42.925 ;
      RECT 154.860 3.575 155.370 42.925 ;
      RECT 156.440 3.575 156.950 42.925 ;
      RECT 158.020 3.575 158.530 42.925 ;
      RECT 159.600 3.575 160.110 42.925 ;
      RECT 161.180 3.575 161.690 42.925 ;
      RECT 162.760 3.575 163.270 42.925 ;
      RECT 164.340 3.575 164.850 42.925 ;
      RECT 165.920 3.575 166.430 42.925 ;
      RECT 167.500 3.575 168.010 42.925 ;
      RECT 169.080 3.575 169.590 42.925 ;
      RECT 170.660 3.575 171.170 42.925 ;
      RECT 172.240 3.575 172.750 42.925 ;
      RECT 173.820 3.575 174.330 42.925 ;
      RECT 175.400 3.575 175.910 42.925 ;
      RECT 176.980 3.575 177.490 42.925 ;
      RECT 177.770 3.575 178.280 42.925 ;
      RECT 7.130 3.575 7.640 47.175 ;
      RECT 15.030 3.575 15.540 47.175 ;
      RECT 22.930 3.575 23.440 47.175 ;
      RECT 30.830 3.575 31.340 47.175 ;
      RECT 38.730 3.575 39.240 47.175 ;
      RECT 46.630 3.575 47.140 47.175 ;
      RECT 54.530 3.575 55.040 47.175 ;
      RECT 62.430 3.575 62.940 47.175 ;
      RECT 70.330 3.575 70.840 47.175 ;
      RECT 78.230 3.575 78.740 47.175 ;
      RECT 86.130 3.575 86.640 47.175 ;
      RECT 94.030 3.575 94.540 47.175 ;
      RECT 101.930 3.575 102.440 47.175 ;
      RECT 109.830 3.575 110.340 47.175 ;
      RECT 117.730 3.575 118.240 47.175 ;
      RECT 125.630 3.575 126.140 47.175 ;
      RECT 133.530 3.575 134.040 47.175 ;
      RECT 141.430 3.575 141.940 47.175 ;
      RECT 149.330 3.575 149.840 47.175 ;
      RECT 157.230 3.575 157.740 47.175 ;
      RECT 165.130 3.575 165.640 47.175 ;
      RECT 173.030 3.575 173.540 47.175 ;
      RECT 3.970 3.575 4.480 62.675 ;
      RECT 5.550 3.575 6.060 62.675 ;
      RECT 8.710 3.575 9.220 62.675 ;
      RECT 10.290 3.575 10.800 62.675 ;
      RECT 11.870 3.575 12.380 62.675 ;
      RECT 13.450 3.575 13.960 62.675 ;
      RECT 16.610 3.575 17.120 62.675 ;
      RECT 18.190 3.575 18.700 62.675 ;
      RECT 19.770 3.575 20.280 62.675 ;
      RECT 21.350 3.575 21.860 62.675 ;
      RECT 24.510 3.575 25.020 62.675 ;
      RECT 26.090 3.575 26.600 62.675 ;
      RECT 27.670 3.575 28.180 62.675 ;
      RECT 29.250 3.575 29.760 62.675 ;
      RECT 32.410 3.575 32.920 62.675 ;
      RECT 33.990 3.575 34.500 62.675 ;
      RECT 35.570 3.575 36.080 62.675 ;
      RECT 37.150 3.575 37.660 62.675 ;
      RECT 40.310 3.575 40.820 62.675 ;
      RECT 41.890 3.575 42.400 62.675 ;
      RECT 43.470 3.575 43.980 62.675 ;
      RECT 45.050 3.575 45.560 62.675 ;
      RECT 48.210 3.575 48.720 62.675 ;
      RECT 49.790 3.575 50.300 62.675 ;
      RECT 51.370 3.575 51.880 62.675 ;
      RECT 52.950 3.575 53.460 62.675 ;
      RECT 56.110 3.575 56.620 62.675 ;
      RECT 57.690 3.575 58.200 62.675 ;
      RECT 59.270 3.575 59.780 62.675 ;
      RECT 60.850 3.575 61.360 62.675 ;
      RECT 64.010 3.575 64.520 62.675 ;
      RECT 65.590 3.575 66.100 62.675 ;
      RECT 67.170 3.575 67.680 62.675 ;
      RECT 68.750 3.575 69.260 62.675 ;
      RECT 71.910 3.575 72.420 62.675 ;
      RECT 73.490 3.575 74.000 62.675 ;
      RECT 75.070 3.575 75.580 62.675 ;
      RECT 76.650 3.575 77.160 62.675 ;
      RECT 79.810 3.575 80.320 62.675 ;
      RECT 81.390 3.575 81.900 62.675 ;
      RECT 82.970 3.575 83.480 62.675 ;
      RECT 84.550 3.575 85.060 62.675 ;
      RECT 87.710 3.575 88.220 62.675 ;
      RECT 89.290 3.575 89.800 62.675 ;
      RECT 90.870 3.575 91.380 62.675 ;
      RECT 92.450 3.575 92.960 62.675 ;
      RECT 95.610 3.575 96.120 62.675 ;
      RECT 97.190 3.575 97.700 62.675 ;
      RECT 98.770 3.575 99.280 62.675 ;
      RECT 100.350 3.575 100.860 62.675 ;
      RECT 103.510 3.575 104.020 62.675 ;
      RECT 105.090 3.575 105.600 62.675 ;
      RECT 106.670 3.575 107.180 62.675 ;
      RECT 108.250 3.575 108.760 62.675 ;
      RECT 111.410 3.575 111.920 62.675 ;
      RECT 112.990 3.575 113.500 62.675 ;
      RECT 114.570 3.575 115.080 62.675 ;
      RECT 116.150 3.575 116.660 62.675 ;
      RECT 119.310 3.575 119.820 62.675 ;
      RECT 120.890 3.575 121.400 62.675 ;
      RECT 122.470 3.575 122.980 62.675 ;
      RECT 124.050 3.575 124.560 62.675 ;
      RECT 127.210 3.575 127.720 62.675 ;
      RECT 128.790 3.575 129.300 62.675 ;
      RECT 130.370 3.575 130.880 62.675 ;
      RECT 131.950 3.575 132.460 62.675 ;
      RECT 135.110 3.575 135.620 62.675 ;
      RECT 136.690 3.575 137.200 62.675 ;
      RECT 138.270 3.575 138.780 62.675 ;
      RECT 139.850 3.575 140.360 62.675 ;
      RECT 143.010 3.575 143.520 62.675 ;
      RECT 144.590 3.575 145.100 62.675 ;
      RECT 146.170 3.575 146.680 62.675 ;
      RECT 147.750 3.575 148.260 62.675 ;
      RECT 150.910 3.575 151.420 62.675 ;
      RECT 152.490 3.575 153.000 62.675 ;
      RECT 154.070 3.575 154.580 62.675 ;
      RECT 155.650 3.575 156.160 62.675 ;
      RECT 158.810 3.575 159.320 62.675 ;
      RECT 160.390 3.575 160.900 62.675 ;
      RECT 161.970 3.575 162.480 62.675 ;
      RECT 163.550 3.575 164.060 62.675 ;
      RECT 166.710 3.575 167.220 62.675 ;
      RECT 168.290 3.575 168.800 62.675 ;
      RECT 169.870 3.575 170.380 62.675 ;
      RECT 171.450 3.575 171.960 62.675 ;
      RECT 174.610 3.575 175.120 62.675 ;
      RECT 176.190 3.575 176.700 62.675 ;
    LAYER met2 ;
      RECT 3.575 2.375 177.095 3.275 ;
      RECT 2.390 3.575 2.900 42.925 ;
      RECT 3.180 3.575 3.690 42.925 ;
      RECT 4.760 3.575 5.270 42.925 ;
      RECT 6.340 3.575 6.850 42.925 ;
      RECT 7.920 3.575 8.430 42.925 ;
      RECT 9.500 3.575 10.010 42.925 ;
      RECT 11.080 3.575 11.590 42.925 ;
      RECT 12.660 3.575 13.170 42.925 ;
      RECT 14.240 3.575 14.750 42.925 ;
      RECT 15.820 3.575 16.330 42.925 ;
      RECT 17.400 3.575 17.910 42.925 ;
      RECT 18.980 3.575 19.490 42.925 ;
      RECT 20.560 3.575 21.070 42.925 ;
      RECT 22.140 3.575 22.650 42.925 ;
      RECT 23.720 3.575 24.230 42.925 ;
      RECT 25.300 3.575 25.810 42.925 ;
      RECT 26.880 3.575 27.390 42.925 ;
      RECT 28.460 3.575 28.970 42.925 ;
      RECT 30.040 3.575 30.550 42.925 ;
      RECT 31.620 3.575 32.130 42.925 ;
      RECT 33.200 3.575 33.710 42.925 ;
      RECT 34.780 3.575 35.290 42.925 ;
      RECT 36.360 3.575 36.870 42.925 ;
      RECT 37.940 3.575 38.450 42.925 ;
      RECT 39.520 3.575 40.030 42.925 ;
      RECT 41.100 3.575 41.610 42.925 ;
      RECT 42.680 3.575 43.190 42.925 ;
      RECT 44.260 3.575 44.770 42.925 ;
      RECT 45.840 3.575 46.350 42.925 ;
      RECT 47.420 3.575 47.930 42.925 ;
      RECT 49.000 3.575 49.510 42.925 ;
      RECT 50.580 3.575 51.090 42.925 ;
      RECT 52.160 3.575 52.670 42.925 ;
      RECT 53.740 3.575 54.250 42.925 ;
      RECT 55.320 3.575 55.830 42.925 ;
      RECT 56.900 3.575 57.410 42.925 ;
      RECT 58.480 3.575 58.990 42.925 ;
      RECT 60.060 3.575 60.570 42.925 ;
      RECT 61.640 3.575 62.150 42.925 ;
      RECT 63.220 3.575 63.730 42.925 ;
      RECT 64.800 3.575 65.310 42.925 ;
      RECT 66.380 3.575 66.890 42.925 ;
      RECT 67.960 3.575 68.470 42.925 ;
      RECT 69.540 3.575 70.050 42.925 ;
      RECT 71.120 3.575 71.630 42.925 ;
      RECT 72.700 3.575 73.210 42.925 ;
      RECT 74.280 3.575 74.790 42.925 ;
      RECT 75.860 3.575 76.370 42.925 ;
      RECT 77.440 3.575 77.950 42.925 ;
      RECT 79.020 3.575 79.530 42.925 ;
      RECT 80.600 3.575 81.110 42.925 ;
      RECT 82.180 3.575 82.690 42.925 ;
      RECT 83.760 3.575 84.270 42.925 ;
      RECT 85.340 3.575 85.850 42.925 ;
      RECT 86.920 3.575 87.430 42.925 ;
      RECT 88.500 3.575 89.010 42.925 ;
      RECT 90.080 3.575 90.590 42.925 ;
      RECT 91.660 3.575 92.170 42.925 ;
      RECT 93.240 3.575 93.750 42.925 ;
      RECT 94.820 3.575 95.330 42.925 ;
      RECT 96.400 3.575 96.910 42.925 ;
      RECT 97.980 3.575 98.490 42.925 ;
      RECT 99.560 3.575 100.070 42.925 ;
      RECT 101.140 3.575 101.650 42.925 ;
      RECT 102.720 3.575 103.230 42.925 ;
      RECT 104.300 3.575 104.810 42.925 ;
      RECT 105.880 3.575 106.390 42.925 ;
      RECT 107.460 3.575 107.970 42.925 ;
      RECT 109.040 3.575 109.550 42.925 ;
      RECT 110.620 3.575 111.130 42.925 ;
      RECT 112.200 3.575 112.710 42.925 ;
      RECT 113.780 3.575 114.290 42.925 ;
      RECT 115.360 3.575 115.870 42.925 ;
      RECT 116.940 3.575 117.450 42.925 ;
      RECT 118.520 3.575 119.030 42.925 ;
      RECT 120.100 3.575 120.610 42.925 ;
      RECT 121.680 3.575 122.190 42.925 ;
      RECT 123.260 3.575 123.770 42.925 ;
      RECT 124.840 3.575 125.350 42.925 ;
      RECT 126.420 3.575 126.930 42.925 ;
      RECT 128.000 3.575 128.510 42.925 ;
      RECT 129.580 3.575 130.090 42.925 ;
      RECT 131.160 3.575 131.670 42.925 ;
      RECT 132.740 3.575 133.250 42.925 ;
      RECT 134.320 3.575 134.830 42.925 ;
      RECT 135.900 3.575 136.410 42.925 ;
      RECT 137.480 3.575 137.990 42.925 ;
      RECT 139.060 3.575 139.570 42.925 ;
      RECT 140.640 3.575 141.150 42.925 ;
      RECT 142.220 3.575 142.730 42.925 ;
      RECT 143.800 3.575 144.310 42.925 ;
      RECT 145.380 3.575 145.890 42.925 ;
      RECT 146.960 3.575 147.470 42.925 ;
      RECT 148.540 3.575 149.050 42.925 ;
      RECT 150.120 3.575 150.630 42.925 ;
      RECT 151.700 3.575 152.210 42.925 ;
      RECT 153.280 3.575 153.790 42.925 ;
      RECT 154.860 3.575 155.370 42.925 ;
      RECT 156.440 3.575 156.950 42.925 ;
      RECT 158.020 3.575 158.530 42.925 ;
      RECT 159.600 3.575 160.110 42.925 ;
      RECT 161.180 3.575 161.690 42.925 ;
      RECT 162.760 3.575 163.270 42.925 ;
      RECT 164.340 3.575 164.850 42.925 ;
      RECT 165.920 3.575 166.430 42.925 ;
      RECT 167.500 3.575 168.010 42.925 ;
      RECT 169.080 3.575 169.590 42.925 ;
      RECT 170.660 3.575 171.170 42.925 ;
      RECT 172.240 3.575 172.750 42.925 ;
      RECT 173.820 3.575 174.330 42.925 ;
      RECT 175.400 3.575 175.910 42.925 ;
      RECT 176.980 3.575 177.490 42.925 ;
      RECT 177.770 3.575 178.280 42.925 ;
      RECT 7.130 3.575 7.640 47.175 ;
      RECT 15.030 3.575 15.540 47.175 ;
      RECT 22.930 3.575 23.440 47.175 ;
      RECT 30.830 3.575 31.340 47.175 ;
      RECT 38.730 3.575 39.240 47.175 ;
      RECT 46.630 3.575 47.140 47.175 ;
      RECT 54.530 3.575 55.040 47.175 ;
      RECT 62.430 3.575 62.940 47.175 ;
      RECT 70.330 3.575 70.840 47.175 ;
      RECT 78.230 3.575 78.740 47.175 ;
      RECT 86.130 3.575 86.640 47.175 ;
      RECT 94.030 3.575 94.540 47.175 ;
      RECT 101.930 3.575 102.440 47.175 ;
      RECT 109.830 3.575 110.340 47.175 ;
      RECT 117.730 3.575 118.240 47.175 ;
      RECT 125.630 3.575 126.140 47.175 ;
      RECT 133.530 3.575 134.040 47.175 ;
      RECT 141.430 3.575 141.940 47.175 ;
      RECT 149.330 3.575 149.840 47.175 ;
      RECT 157.230 3.575 157.740 47.175 ;
      RECT 165.130 3.575 165.640 47.175 ;
      RECT 173.030 3.575 173.540 47.175 ;
      RECT 3.970 3.575 4.480 62.675 ;
      RECT 5.550 3.575 6.060 62.675 ;
      RECT 8.710 3.575 9.220 62.675 ;
      RECT 10.290 3.575 10.800 62.675 ;
      RECT 11.870 3.575 12.380 62.675 ;
      RECT 13.450 3.575 13.960 62.675 ;
      RECT 16.610 3.575 17.120 62.675 ;
      RECT 18.190 3.575 18.700 62.675 ;
      RECT 19.770 3.575 20.280 62.675 ;
      RECT 21.350 3.575 21.860 62.675 ;
      RECT 24.510 3.575 25.020 62.675 ;
      RECT 26.090 3.575 26.600 62.675 ;
      RECT 27.670 3.575 28.180 62.675 ;
      RECT 29.250 3.575 29.760 62.675 ;
      RECT 32.410 3.575 32.920 62.675 ;
      RECT 33.990 3.575 34.500 62.675 ;
      RECT 35.570 3.575 36.080 62.675 ;
      RECT 37.150 3.575 37.660 62.675 ;
      RECT 40.310 3.575 40.820 62.675 ;
      RECT 41.890 3.575 42.400 62.675 ;
      RECT 43.470 3.575 43.980 62.675 ;
      RECT 45.050 3.575 45.560 62.675 ;
      RECT 48.210 3.575 48.720 62.675 ;
      RECT 49.790 3.575 50.300 62.675 ;
      RECT 51.370 3.575 51.880 62.675 ;
      RECT 52.950 3.575 53.460 62.675 ;
      RECT 56.110 3.575 56.620 62.675 ;
      RECT 57.690 3.575 58.200 62.675 ;
      RECT 59.270 3.575 59.780 62.675 ;
      RECT 60.850 3.575 61.360 62.675 ;
      RECT 64.010 3.575 64.520 62.675 ;
      RECT 65.590 3.575 66.100 62.675 ;
      RECT 67.170 3.575 67.680 62.675 ;
      RECT 68.750 3.575 69.260 62.675 ;
      RECT 71.910 3.575 72.420 62.675 ;
      RECT 73.490 3.575 74.000 62.675 ;
      RECT 75.070 3.575 75.580 62.675 ;
      RECT 76.650 3.575 77.160 62.675 ;
      RECT 79.810 3.575 80.320 62.675 ;
      RECT 81.390 3.575 81.900 62.675 ;
      RECT 82.970 3.575 83.480 62.675 ;
      RECT 84.550 3.575 85.060 62.675 ;
      RECT 87.710 3.575 88.220 62.675 ;
      RECT 89.290 3.575 89.800 62.675 ;
      RECT 90.870 3.575 91.380 62.675 ;
      RECT 92.450 3.575 92.960 62.675 ;
      RECT 95.610 3.575 96.120 62.675 ;
      RECT 97.190 3.575 97.700 62.675 ;
      RECT 98.770 3.575 99.280 62.675 ;
      RECT 100.350 3.575 100.860 62.675 ;
      RECT 103.510 3.575 104.020 62.675 ;
      RECT 105.090 3.575 105.600 62.675 ;
      RECT 106.670 3.575 107.180 62.675 ;
      RECT 108.250 3.575 108.760 62.675 ;
      RECT 111.410 3.575 111.920 62.675 ;
      RECT 112.990 3.575 113.500 62.675 ;
      RECT 114.570 3.575 115.080 62.675 ;
      RECT 116.150 3.575 116.660 62.675 ;
      RECT 119.310 3.575 119.820 62.675 ;
      RECT 120.890 3.575 121.400 62.675 ;
      RECT 122.470 3.575 122.980 62.675 ;
      RECT 124.050 3.575 124.560 62.675 ;
      RECT 127.210 3.575 127.720 62.675 ;
      RECT 128.790 3.575 129.300 62.675 ;
      RECT 130.370 3.575 130.880 62.675 ;
      RECT 131.950 3.575 132.460 62.675 ;
      RECT 135.110 3.575 135.620 62.675 ;
      RECT 136.690 3.575 137.200 62.675 ;
      RECT 138.270 3.575 138.780 62.675 ;
      RECT 139.850 3.575 140.360 62.675 ;
      RECT 143.010 3.575 143.520 62.675 ;
      RECT 144.590 3.575 145.100 62.675 ;
      RECT 146.170 3.575 146.680 62.675 ;
      RECT 147.750 3.575 148.260 62.675 ;
      RECT 150.910 3.575 151.420 62.675 ;
      RECT 152.490 3.575 153.000 62.675 ;
      RECT 154.070 3.575 154.580 62.675 ;
      RECT 155.650 3.575 156.160 62.675 ;
      RECT 158.810 3.575 159.320 62.675 ;
      RECT 160.390 3.575 160.900 62.675 ;
      RECT 161.970 3.575 162.480 62.675 ;
      RECT 163.550 3.575 164.060 62.675 ;
      RECT 166.710 3.575 167.220 62.675 ;
      RECT 168.290 3.575 168.800 62.675 ;
      RECT 169.870 3.575 170.380 62.675 ;
      RECT 171.450 3.575 171.960 62.675 ;
      RECT 174.610 3.575 175.120 62.675 ;
      RECT 176.190 3.575 176.700 62.675 ;
    LAYER met3 ;
      RECT 2.390 24.175 178.280 42.925 ;
      RECT 2.390 43.425 178.280 47.175 ;
      RECT 2.390 47.675 178.280 62.675 ;
    LAYER met4 ;
      RECT 89.835 62.675 90.835 65.050 ;
  END
END out_pmos

END LIBRARY
