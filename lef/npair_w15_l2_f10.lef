# npair_w15_l2_f10, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO npair_w15_l2_f10
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN npair_w15_l2_f10 0 0 ;
  SIZE 37.770 BY 37.260 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 34.080 14.530 35.080 22.730 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 35.580 13.030 36.580 24.230 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.190 17.930 2.190 18.330 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.190 18.930 2.190 19.330 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 32.580 16.030 33.580 21.230 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 37.590 0.590 ;
      LAYER met1 ;
        RECT 0.180 36.670 37.590 37.080 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 36.670 ;
      LAYER met1 ;
        RECT 37.180 0.590 37.590 36.670 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 5.900 2.110 6.070 17.150 ;
      RECT 8.190 2.110 8.360 17.150 ;
      RECT 10.480 2.110 10.650 17.150 ;
      RECT 12.770 2.110 12.940 17.150 ;
      RECT 15.060 2.110 15.230 17.150 ;
      RECT 17.350 2.110 17.520 17.150 ;
      RECT 19.640 2.110 19.810 17.150 ;
      RECT 21.930 2.110 22.100 17.150 ;
      RECT 24.220 2.110 24.390 17.150 ;
      RECT 26.510 2.110 26.680 17.150 ;
      RECT 28.800 2.110 28.970 17.150 ;
      RECT 3.610 2.110 3.780 17.430 ;
      RECT 3.610 17.430 4.925 17.760 ;
      RECT 6.965 17.430 7.295 17.760 ;
      RECT 9.255 17.430 9.585 17.760 ;
      RECT 11.545 17.430 11.875 17.760 ;
      RECT 13.835 17.430 14.165 17.760 ;
      RECT 16.125 17.430 16.455 17.760 ;
      RECT 18.415 17.430 18.745 17.760 ;
      RECT 20.705 17.430 21.035 17.760 ;
      RECT 22.995 17.430 23.325 17.760 ;
      RECT 25.285 17.430 25.615 17.760 ;
      RECT 27.575 17.430 27.905 17.760 ;
      RECT 31.090 2.110 31.260 17.430 ;
      RECT 29.945 17.430 31.260 17.760 ;
      RECT 6.965 19.500 7.295 19.830 ;
      RECT 9.255 19.500 9.585 19.830 ;
      RECT 11.545 19.500 11.875 19.830 ;
      RECT 13.835 19.500 14.165 19.830 ;
      RECT 16.125 19.500 16.455 19.830 ;
      RECT 18.415 19.500 18.745 19.830 ;
      RECT 20.705 19.500 21.035 19.830 ;
      RECT 22.995 19.500 23.325 19.830 ;
      RECT 25.285 19.500 25.615 19.830 ;
      RECT 27.575 19.500 27.905 19.830 ;
      RECT 3.610 19.500 4.925 19.830 ;
      RECT 3.610 19.830 3.780 35.150 ;
      RECT 5.900 20.110 6.070 35.150 ;
      RECT 8.190 20.110 8.360 35.150 ;
      RECT 10.480 20.110 10.650 35.150 ;
      RECT 12.770 20.110 12.940 35.150 ;
      RECT 15.060 20.110 15.230 35.150 ;
      RECT 17.350 20.110 17.520 35.150 ;
      RECT 19.640 20.110 19.810 35.150 ;
      RECT 21.930 20.110 22.100 35.150 ;
      RECT 24.220 20.110 24.390 35.150 ;
      RECT 26.510 20.110 26.680 35.150 ;
      RECT 28.800 20.110 28.970 35.150 ;
      RECT 29.945 19.500 31.260 19.830 ;
      RECT 31.090 19.830 31.260 35.150 ;
      RECT 0.180 0.180 37.590 0.590 ;
      RECT 0.180 0.590 0.590 1.320 ;
      RECT 37.180 0.590 37.590 1.320 ;
      RECT 0.180 1.320 37.590 1.730 ;
      RECT 0.180 1.730 0.590 18.425 ;
      RECT 37.180 1.730 37.590 18.425 ;
      RECT 0.180 18.425 37.590 18.835 ;
      RECT 0.180 18.835 0.590 35.530 ;
      RECT 37.180 18.835 37.590 35.530 ;
      RECT 0.180 35.530 37.590 35.940 ;
      RECT 0.180 35.940 0.590 36.670 ;
      RECT 37.180 35.940 37.590 36.670 ;
      RECT 0.180 36.670 37.590 37.080 ;
    LAYER met1 ;
      RECT 2.690 2.130 4.700 17.130 ;
      RECT 4.980 2.130 6.990 17.130 ;
      RECT 7.270 2.130 9.280 17.130 ;
      RECT 9.560 2.130 11.570 17.130 ;
      RECT 11.850 2.130 13.860 17.130 ;
      RECT 14.140 2.130 16.150 17.130 ;
      RECT 16.430 2.130 18.440 17.130 ;
      RECT 18.720 2.130 20.730 17.130 ;
      RECT 21.010 2.130 23.020 17.130 ;
      RECT 23.300 2.130 25.310 17.130 ;
      RECT 25.590 2.130 27.600 17.130 ;
      RECT 27.880 2.130 29.890 17.130 ;
      RECT 30.170 2.130 32.180 17.130 ;
      RECT 9.255 17.430 9.585 17.760 ;
      RECT 11.545 17.430 11.875 17.760 ;
      RECT 18.415 17.430 18.745 17.760 ;
      RECT 20.705 17.430 21.035 17.760 ;
      RECT 27.575 17.430 27.905 17.760 ;
      RECT 6.965 19.500 7.295 19.830 ;
      RECT 13.835 19.500 14.165 19.830 ;
      RECT 16.125 19.500 16.455 19.830 ;
      RECT 22.995 19.500 23.325 19.830 ;
      RECT 25.285 19.500 25.615 19.830 ;
      RECT 6.965 17.430 7.295 17.760 ;
      RECT 13.835 17.430 14.165 17.760 ;
      RECT 16.125 17.430 16.455 17.760 ;
      RECT 22.995 17.430 23.325 17.760 ;
      RECT 25.285 17.430 25.615 17.760 ;
      RECT 6.985 17.760 7.275 17.930 ;
      RECT 13.855 17.760 14.145 17.930 ;
      RECT 16.145 17.760 16.435 17.930 ;
      RECT 23.015 17.760 23.305 17.930 ;
      RECT 25.305 17.760 25.595 17.930 ;
      RECT 2.190 17.930 32.180 18.330 ;
      RECT 9.275 18.330 9.565 19.500 ;
      RECT 11.565 18.330 11.855 19.500 ;
      RECT 18.435 18.330 18.725 19.500 ;
      RECT 20.725 18.330 21.015 19.500 ;
      RECT 27.595 18.330 27.885 19.500 ;
      RECT 9.255 19.500 9.585 19.830 ;
      RECT 11.545 19.500 11.875 19.830 ;
      RECT 18.415 19.500 18.745 19.830 ;
      RECT 20.705 19.500 21.035 19.830 ;
      RECT 27.575 19.500 27.905 19.830 ;
      RECT 2.690 20.130 4.700 35.130 ;
      RECT 4.980 20.130 6.990 35.130 ;
      RECT 7.270 20.130 9.280 35.130 ;
      RECT 9.560 20.130 11.570 35.130 ;
      RECT 11.850 20.130 13.860 35.130 ;
      RECT 14.140 20.130 16.150 35.130 ;
      RECT 16.430 20.130 18.440 35.130 ;
      RECT 18.720 20.130 20.730 35.130 ;
      RECT 21.010 20.130 23.020 35.130 ;
      RECT 23.300 20.130 25.310 35.130 ;
      RECT 25.590 20.130 27.600 35.130 ;
      RECT 27.880 20.130 29.890 35.130 ;
      RECT 30.170 20.130 32.180 35.130 ;
    LAYER met2 ;
      RECT 2.690 2.130 4.700 17.130 ;
      RECT 4.980 2.130 6.990 17.130 ;
      RECT 7.270 2.130 9.280 17.130 ;
      RECT 9.560 2.130 11.570 17.130 ;
      RECT 11.850 2.130 13.860 17.130 ;
      RECT 14.140 2.130 16.150 17.130 ;
      RECT 16.430 2.130 18.440 17.130 ;
      RECT 18.720 2.130 20.730 17.130 ;
      RECT 21.010 2.130 23.020 17.130 ;
      RECT 23.300 2.130 25.310 17.130 ;
      RECT 25.590 2.130 27.600 17.130 ;
      RECT 27.880 2.130 29.890 17.130 ;
      RECT 30.170 2.130 32.180 17.130 ;
      RECT 9.255 17.430 9.585 17.760 ;
      RECT 11.545 17.430 11.875 17.760 ;
      RECT 18.415 17.430 18.745 17.760 ;
      RECT 20.705 17.430 21.035 17.760 ;
      RECT 27.575 17.430 27.905 17.760 ;
      RECT 9.275 17.760 9.565 18.930 ;
      RECT 11.565 17.760 11.855 18.930 ;
      RECT 18.435 17.760 18.725 18.930 ;
      RECT 20.725 17.760 21.015 18.930 ;
      RECT 27.595 17.760 27.885 18.930 ;
      RECT 2.190 18.930 32.180 19.330 ;
      RECT 6.985 19.330 7.275 19.500 ;
      RECT 13.855 19.330 14.145 19.500 ;
      RECT 16.145 19.330 16.435 19.500 ;
      RECT 23.015 19.330 23.305 19.500 ;
      RECT 25.305 19.330 25.595 19.500 ;
      RECT 6.965 19.500 7.295 19.830 ;
      RECT 13.835 19.500 14.165 19.830 ;
      RECT 16.125 19.500 16.455 19.830 ;
      RECT 22.995 19.500 23.325 19.830 ;
      RECT 25.285 19.500 25.615 19.830 ;
      RECT 2.690 20.130 4.700 35.130 ;
      RECT 4.980 20.130 6.990 35.130 ;
      RECT 7.270 20.130 9.280 35.130 ;
      RECT 9.560 20.130 11.570 35.130 ;
      RECT 11.850 20.130 13.860 35.130 ;
      RECT 14.140 20.130 16.150 35.130 ;
      RECT 16.430 20.130 18.440 35.130 ;
      RECT 18.720 20.130 20.730 35.130 ;
      RECT 21.010 20.130 23.020 35.130 ;
      RECT 23.300 20.130 25.310 35.130 ;
      RECT 25.590 20.130 27.600 35.130 ;
      RECT 27.880 20.130 29.890 35.130 ;
      RECT 30.170 20.130 32.180 35.130 ;
    LAYER met3 ;
      RECT 2.690 13.030 36.580 14.030 ;
      RECT 2.690 14.530 36.580 15.530 ;
      RECT 2.690 16.030 36.580 17.030 ;
      RECT 2.690 20.230 36.580 21.230 ;
      RECT 2.690 21.730 36.580 22.730 ;
      RECT 2.690 23.230 36.580 24.230 ;
  END
END npair_w15_l2_f10

END LIBRARY
