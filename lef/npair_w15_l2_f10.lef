# npair_w15_l2_f10, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO npair_w15_l2_f10
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN npair_w15_l2_f10 0 0 ;
  SIZE 37.660 BY 37.150 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 34.025 14.475 35.025 22.675 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 35.525 12.975 36.525 24.175 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.135 17.875 2.135 18.275 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.135 18.875 2.135 19.275 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 32.525 15.975 33.525 21.175 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 37.535 0.535 ;
      LAYER met1 ;
        RECT 0.125 36.615 37.535 37.025 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 36.615 ;
      LAYER met1 ;
        RECT 37.125 0.535 37.535 36.615 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 5.845 2.055 6.015 17.095 ;
      RECT 8.135 2.055 8.305 17.095 ;
      RECT 10.425 2.055 10.595 17.095 ;
      RECT 12.715 2.055 12.885 17.095 ;
      RECT 15.005 2.055 15.175 17.095 ;
      RECT 17.295 2.055 17.465 17.095 ;
      RECT 19.585 2.055 19.755 17.095 ;
      RECT 21.875 2.055 22.045 17.095 ;
      RECT 24.165 2.055 24.335 17.095 ;
      RECT 26.455 2.055 26.625 17.095 ;
      RECT 28.745 2.055 28.915 17.095 ;
      RECT 3.555 2.055 3.725 17.375 ;
      RECT 3.555 17.375 4.870 17.705 ;
      RECT 6.910 17.375 7.240 17.705 ;
      RECT 9.200 17.375 9.530 17.705 ;
      RECT 11.490 17.375 11.820 17.705 ;
      RECT 13.780 17.375 14.110 17.705 ;
      RECT 16.070 17.375 16.400 17.705 ;
      RECT 18.360 17.375 18.690 17.705 ;
      RECT 20.650 17.375 20.980 17.705 ;
      RECT 22.940 17.375 23.270 17.705 ;
      RECT 25.230 17.375 25.560 17.705 ;
      RECT 27.520 17.375 27.850 17.705 ;
      RECT 31.035 2.055 31.205 17.375 ;
      RECT 29.890 17.375 31.205 17.705 ;
      RECT 6.910 19.445 7.240 19.775 ;
      RECT 9.200 19.445 9.530 19.775 ;
      RECT 11.490 19.445 11.820 19.775 ;
      RECT 13.780 19.445 14.110 19.775 ;
      RECT 16.070 19.445 16.400 19.775 ;
      RECT 18.360 19.445 18.690 19.775 ;
      RECT 20.650 19.445 20.980 19.775 ;
      RECT 22.940 19.445 23.270 19.775 ;
      RECT 25.230 19.445 25.560 19.775 ;
      RECT 27.520 19.445 27.850 19.775 ;
      RECT 3.555 19.445 4.870 19.775 ;
      RECT 3.555 19.775 3.725 35.095 ;
      RECT 5.845 20.055 6.015 35.095 ;
      RECT 8.135 20.055 8.305 35.095 ;
      RECT 10.425 20.055 10.595 35.095 ;
      RECT 12.715 20.055 12.885 35.095 ;
      RECT 15.005 20.055 15.175 35.095 ;
      RECT 17.295 20.055 17.465 35.095 ;
      RECT 19.585 20.055 19.755 35.095 ;
      RECT 21.875 20.055 22.045 35.095 ;
      RECT 24.165 20.055 24.335 35.095 ;
      RECT 26.455 20.055 26.625 35.095 ;
      RECT 28.745 20.055 28.915 35.095 ;
      RECT 29.890 19.445 31.205 19.775 ;
      RECT 31.035 19.775 31.205 35.095 ;
      RECT 0.125 0.125 37.535 0.535 ;
      RECT 0.125 0.535 0.535 1.265 ;
      RECT 37.125 0.535 37.535 1.265 ;
      RECT 0.125 1.265 37.535 1.675 ;
      RECT 0.125 1.675 0.535 18.370 ;
      RECT 37.125 1.675 37.535 18.370 ;
      RECT 0.125 18.370 37.535 18.780 ;
      RECT 0.125 18.780 0.535 35.475 ;
      RECT 37.125 18.780 37.535 35.475 ;
      RECT 0.125 35.475 37.535 35.885 ;
      RECT 0.125 35.885 0.535 36.615 ;
      RECT 37.125 35.885 37.535 36.615 ;
      RECT 0.125 36.615 37.535 37.025 ;
    LAYER met1 ;
      RECT 2.635 2.075 4.645 17.075 ;
      RECT 4.925 2.075 6.935 17.075 ;
      RECT 7.215 2.075 9.225 17.075 ;
      RECT 9.505 2.075 11.515 17.075 ;
      RECT 11.795 2.075 13.805 17.075 ;
      RECT 14.085 2.075 16.095 17.075 ;
      RECT 16.375 2.075 18.385 17.075 ;
      RECT 18.665 2.075 20.675 17.075 ;
      RECT 20.955 2.075 22.965 17.075 ;
      RECT 23.245 2.075 25.255 17.075 ;
      RECT 25.535 2.075 27.545 17.075 ;
      RECT 27.825 2.075 29.835 17.075 ;
      RECT 30.115 2.075 32.125 17.075 ;
      RECT 9.200 17.375 9.530 17.705 ;
      RECT 11.490 17.375 11.820 17.705 ;
      RECT 18.360 17.375 18.690 17.705 ;
      RECT 20.650 17.375 20.980 17.705 ;
      RECT 27.520 17.375 27.850 17.705 ;
      RECT 6.910 19.445 7.240 19.775 ;
      RECT 13.780 19.445 14.110 19.775 ;
      RECT 16.070 19.445 16.400 19.775 ;
      RECT 22.940 19.445 23.270 19.775 ;
      RECT 25.230 19.445 25.560 19.775 ;
      RECT 6.910 17.375 7.240 17.705 ;
      RECT 13.780 17.375 14.110 17.705 ;
      RECT 16.070 17.375 16.400 17.705 ;
      RECT 22.940 17.375 23.270 17.705 ;
      RECT 25.230 17.375 25.560 17.705 ;
      RECT 6.930 17.705 7.220 17.875 ;
      RECT 13.800 17.705 14.090 17.875 ;
      RECT 16.090 17.705 16.380 17.875 ;
      RECT 22.960 17.705 23.250 17.875 ;
      RECT 25.250 17.705 25.540 17.875 ;
      RECT 2.135 17.875 32.125 18.275 ;
      RECT 9.220 18.275 9.510 19.445 ;
      RECT 11.510 18.275 11.800 19.445 ;
      RECT 18.380 18.275 18.670 19.445 ;
      RECT 20.670 18.275 20.960 19.445 ;
      RECT 27.540 18.275 27.830 19.445 ;
      RECT 9.200 19.445 9.530 19.775 ;
      RECT 11.490 19.445 11.820 19.775 ;
      RECT 18.360 19.445 18.690 19.775 ;
      RECT 20.650 19.445 20.980 19.775 ;
      RECT 27.520 19.445 27.850 19.775 ;
      RECT 2.635 20.075 4.645 35.075 ;
      RECT 4.925 20.075 6.935 35.075 ;
      RECT 7.215 20.075 9.225 35.075 ;
      RECT 9.505 20.075 11.515 35.075 ;
      RECT 11.795 20.075 13.805 35.075 ;
      RECT 14.085 20.075 16.095 35.075 ;
      RECT 16.375 20.075 18.385 35.075 ;
      RECT 18.665 20.075 20.675 35.075 ;
      RECT 20.955 20.075 22.965 35.075 ;
      RECT 23.245 20.075 25.255 35.075 ;
      RECT 25.535 20.075 27.545 35.075 ;
      RECT 27.825 20.075 29.835 35.075 ;
      RECT 30.115 20.075 32.125 35.075 ;
    LAYER met2 ;
      RECT 2.635 2.075 4.645 17.075 ;
      RECT 4.925 2.075 6.935 17.075 ;
      RECT 7.215 2.075 9.225 17.075 ;
      RECT 9.505 2.075 11.515 17.075 ;
      RECT 11.795 2.075 13.805 17.075 ;
      RECT 14.085 2.075 16.095 17.075 ;
      RECT 16.375 2.075 18.385 17.075 ;
      RECT 18.665 2.075 20.675 17.075 ;
      RECT 20.955 2.075 22.965 17.075 ;
      RECT 23.245 2.075 25.255 17.075 ;
      RECT 25.535 2.075 27.545 17.075 ;
      RECT 27.825 2.075 29.835 17.075 ;
      RECT 30.115 2.075 32.125 17.075 ;
      RECT 9.200 17.375 9.530 17.705 ;
      RECT 11.490 17.375 11.820 17.705 ;
      RECT 18.360 17.375 18.690 17.705 ;
      RECT 20.650 17.375 20.980 17.705 ;
      RECT 27.520 17.375 27.850 17.705 ;
      RECT 9.220 17.705 9.510 18.875 ;
      RECT 11.510 17.705 11.800 18.875 ;
      RECT 18.380 17.705 18.670 18.875 ;
      RECT 20.670 17.705 20.960 18.875 ;
      RECT 27.540 17.705 27.830 18.875 ;
      RECT 2.135 18.875 32.125 19.275 ;
      RECT 6.930 19.275 7.220 19.445 ;
      RECT 13.800 19.275 14.090 19.445 ;
      RECT 16.090 19.275 16.380 19.445 ;
      RECT 22.960 19.275 23.250 19.445 ;
      RECT 25.250 19.275 25.540 19.445 ;
      RECT 6.910 19.445 7.240 19.775 ;
      RECT 13.780 19.445 14.110 19.775 ;
      RECT 16.070 19.445 16.400 19.775 ;
      RECT 22.940 19.445 23.270 19.775 ;
      RECT 25.230 19.445 25.560 19.775 ;
      RECT 2.635 20.075 4.645 35.075 ;
      RECT 4.925 20.075 6.935 35.075 ;
      RECT 7.215 20.075 9.225 35.075 ;
      RECT 9.505 20.075 11.515 35.075 ;
      RECT 11.795 20.075 13.805 35.075 ;
      RECT 14.085 20.075 16.095 35.075 ;
      RECT 16.375 20.075 18.385 35.075 ;
      RECT 18.665 20.075 20.675 35.075 ;
      RECT 20.955 20.075 22.965 35.075 ;
      RECT 23.245 20.075 25.255 35.075 ;
      RECT 25.535 20.075 27.545 35.075 ;
      RECT 27.825 20.075 29.835 35.075 ;
      RECT 30.115 20.075 32.125 35.075 ;
    LAYER met3 ;
      RECT 2.635 12.975 36.525 13.975 ;
      RECT 2.635 14.475 36.525 15.475 ;
      RECT 2.635 15.975 36.525 16.975 ;
      RECT 2.635 20.175 36.525 21.175 ;
      RECT 2.635 21.675 36.525 22.675 ;
      RECT 2.635 23.175 36.525 24.175 ;
  END
END npair_w15_l2_f10

END LIBRARY
