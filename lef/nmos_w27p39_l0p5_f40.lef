# nmos_w27p39_l0p5_f40, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w27p39_l0p5_f40
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w27p39_l0p5_f40 0 0 ;
  SIZE 36.110 BY 31.800 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 3.935 34.900 4.935 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.395 1.135 33.715 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 2.435 34.900 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 35.985 0.535 ;
      LAYER met1 ;
        RECT 0.125 31.265 35.985 31.675 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 31.265 ;
      LAYER met1 ;
        RECT 35.575 0.535 35.985 31.265 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.565 1.705 33.545 2.035 ;
      RECT 1.380 1.705 1.945 2.035 ;
      RECT 1.380 2.035 1.550 29.745 ;
      RECT 2.170 2.315 2.340 29.745 ;
      RECT 2.960 2.315 3.130 29.745 ;
      RECT 3.750 2.315 3.920 29.745 ;
      RECT 4.540 2.315 4.710 29.745 ;
      RECT 5.330 2.315 5.500 29.745 ;
      RECT 6.120 2.315 6.290 29.745 ;
      RECT 6.910 2.315 7.080 29.745 ;
      RECT 7.700 2.315 7.870 29.745 ;
      RECT 8.490 2.315 8.660 29.745 ;
      RECT 9.280 2.315 9.450 29.745 ;
      RECT 10.070 2.315 10.240 29.745 ;
      RECT 10.860 2.315 11.030 29.745 ;
      RECT 11.650 2.315 11.820 29.745 ;
      RECT 12.440 2.315 12.610 29.745 ;
      RECT 13.230 2.315 13.400 29.745 ;
      RECT 14.020 2.315 14.190 29.745 ;
      RECT 14.810 2.315 14.980 29.745 ;
      RECT 15.600 2.315 15.770 29.745 ;
      RECT 16.390 2.315 16.560 29.745 ;
      RECT 17.180 2.315 17.350 29.745 ;
      RECT 17.970 2.315 18.140 29.745 ;
      RECT 18.760 2.315 18.930 29.745 ;
      RECT 19.550 2.315 19.720 29.745 ;
      RECT 20.340 2.315 20.510 29.745 ;
      RECT 21.130 2.315 21.300 29.745 ;
      RECT 21.920 2.315 22.090 29.745 ;
      RECT 22.710 2.315 22.880 29.745 ;
      RECT 23.500 2.315 23.670 29.745 ;
      RECT 24.290 2.315 24.460 29.745 ;
      RECT 25.080 2.315 25.250 29.745 ;
      RECT 25.870 2.315 26.040 29.745 ;
      RECT 26.660 2.315 26.830 29.745 ;
      RECT 27.450 2.315 27.620 29.745 ;
      RECT 28.240 2.315 28.410 29.745 ;
      RECT 29.030 2.315 29.200 29.745 ;
      RECT 29.820 2.315 29.990 29.745 ;
      RECT 30.610 2.315 30.780 29.745 ;
      RECT 31.400 2.315 31.570 29.745 ;
      RECT 32.190 2.315 32.360 29.745 ;
      RECT 32.980 2.315 33.150 29.745 ;
      RECT 33.770 2.315 33.940 29.745 ;
      RECT 34.165 1.705 34.730 2.035 ;
      RECT 34.560 2.035 34.730 29.745 ;
      RECT 0.125 0.125 35.985 0.535 ;
      RECT 0.125 0.535 0.535 30.125 ;
      RECT 35.575 0.535 35.985 30.125 ;
      RECT 0.125 30.125 35.985 30.535 ;
      RECT 0.125 30.535 0.535 31.265 ;
      RECT 35.575 30.535 35.985 31.265 ;
      RECT 0.125 31.265 35.985 31.675 ;
    LAYER met1 ;
      RECT 2.395 1.135 33.715 2.035 ;
      RECT 1.210 2.335 1.720 29.725 ;
      RECT 2.000 2.335 2.510 29.725 ;
      RECT 2.790 2.335 3.300 29.725 ;
      RECT 3.580 2.335 4.090 29.725 ;
      RECT 4.370 2.335 4.880 29.725 ;
      RECT 5.160 2.335 5.670 29.725 ;
      RECT 5.950 2.335 6.460 29.725 ;
      RECT 6.740 2.335 7.250 29.725 ;
      RECT 7.530 2.335 8.040 29.725 ;
      RECT 8.320 2.335 8.830 29.725 ;
      RECT 9.110 2.335 9.620 29.725 ;
      RECT 9.900 2.335 10.410 29.725 ;
      RECT 10.690 2.335 11.200 29.725 ;
      RECT 11.480 2.335 11.990 29.725 ;
      RECT 12.270 2.335 12.780 29.725 ;
      RECT 13.060 2.335 13.570 29.725 ;
      RECT 13.850 2.335 14.360 29.725 ;
      RECT 14.640 2.335 15.150 29.725 ;
      RECT 15.430 2.335 15.940 29.725 ;
      RECT 16.220 2.335 16.730 29.725 ;
      RECT 17.010 2.335 17.520 29.725 ;
      RECT 17.800 2.335 18.310 29.725 ;
      RECT 18.590 2.335 19.100 29.725 ;
      RECT 19.380 2.335 19.890 29.725 ;
      RECT 20.170 2.335 20.680 29.725 ;
      RECT 20.960 2.335 21.470 29.725 ;
      RECT 21.750 2.335 22.260 29.725 ;
      RECT 22.540 2.335 23.050 29.725 ;
      RECT 23.330 2.335 23.840 29.725 ;
      RECT 24.120 2.335 24.630 29.725 ;
      RECT 24.910 2.335 25.420 29.725 ;
      RECT 25.700 2.335 26.210 29.725 ;
      RECT 26.490 2.335 27.000 29.725 ;
      RECT 27.280 2.335 27.790 29.725 ;
      RECT 28.070 2.335 28.580 29.725 ;
      RECT 28.860 2.335 29.370 29.725 ;
      RECT 29.650 2.335 30.160 29.725 ;
      RECT 30.440 2.335 30.950 29.725 ;
      RECT 31.230 2.335 31.740 29.725 ;
      RECT 32.020 2.335 32.530 29.725 ;
      RECT 32.810 2.335 33.320 29.725 ;
      RECT 33.600 2.335 34.110 29.725 ;
      RECT 34.390 2.335 34.900 29.725 ;
    LAYER met2 ;
      RECT 2.395 1.135 33.715 2.035 ;
      RECT 1.210 2.335 1.720 29.725 ;
      RECT 2.000 2.335 2.510 29.725 ;
      RECT 2.790 2.335 3.300 29.725 ;
      RECT 3.580 2.335 4.090 29.725 ;
      RECT 4.370 2.335 4.880 29.725 ;
      RECT 5.160 2.335 5.670 29.725 ;
      RECT 5.950 2.335 6.460 29.725 ;
      RECT 6.740 2.335 7.250 29.725 ;
      RECT 7.530 2.335 8.040 29.725 ;
      RECT 8.320 2.335 8.830 29.725 ;
      RECT 9.110 2.335 9.620 29.725 ;
      RECT 9.900 2.335 10.410 29.725 ;
      RECT 10.690 2.335 11.200 29.725 ;
      RECT 11.480 2.335 11.990 29.725 ;
      RECT 12.270 2.335 12.780 29.725 ;
      RECT 13.060 2.335 13.570 29.725 ;
      RECT 13.850 2.335 14.360 29.725 ;
      RECT 14.640 2.335 15.150 29.725 ;
      RECT 15.430 2.335 15.940 29.725 ;
      RECT 16.220 2.335 16.730 29.725 ;
      RECT 17.010 2.335 17.520 29.725 ;
      RECT 17.800 2.335 18.310 29.725 ;
      RECT 18.590 2.335 19.100 29.725 ;
      RECT 19.380 2.335 19.890 29.725 ;
      RECT 20.170 2.335 20.680 29.725 ;
      RECT 20.960 2.335 21.470 29.725 ;
      RECT 21.750 2.335 22.260 29.725 ;
      RECT 22.540 2.335 23.050 29.725 ;
      RECT 23.330 2.335 23.840 29.725 ;
      RECT 24.120 2.335 24.630 29.725 ;
      RECT 24.910 2.335 25.420 29.725 ;
      RECT 25.700 2.335 26.210 29.725 ;
      RECT 26.490 2.335 27.000 29.725 ;
      RECT 27.280 2.335 27.790 29.725 ;
      RECT 28.070 2.335 28.580 29.725 ;
      RECT 28.860 2.335 29.370 29.725 ;
      RECT 29.650 2.335 30.160 29.725 ;
      RECT 30.440 2.335 30.950 29.725 ;
      RECT 31.230 2.335 31.740 29.725 ;
      RECT 32.020 2.335 32.530 29.725 ;
      RECT 32.810 2.335 33.320 29.725 ;
      RECT 33.600 2.335 34.110 29.725 ;
      RECT 34.390 2.335 34.900 29.725 ;
    LAYER met3 ;
      RECT 1.210 2.435 34.900 3.435 ;
      RECT 1.210 3.935 34.900 4.935 ;
  END
END nmos_w27p39_l0p5_f40

END LIBRARY
