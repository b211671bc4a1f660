# nmos_w5_l0p5_f40, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w5_l0p5_f40
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w5_l0p5_f40 0 0 ;
  SIZE 36.220 BY 9.520 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 3.990 34.955 4.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.450 1.190 33.770 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 2.490 34.955 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 36.040 0.590 ;
      LAYER met1 ;
        RECT 0.180 8.930 36.040 9.340 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 8.930 ;
      LAYER met1 ;
        RECT 35.630 0.590 36.040 8.930 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.620 1.760 33.600 2.090 ;
      RECT 1.435 1.760 2.000 2.090 ;
      RECT 1.435 2.090 1.605 7.410 ;
      RECT 2.225 2.370 2.395 7.410 ;
      RECT 3.015 2.370 3.185 7.410 ;
      RECT 3.805 2.370 3.975 7.410 ;
      RECT 4.595 2.370 4.765 7.410 ;
      RECT 5.385 2.370 5.555 7.410 ;
      RECT 6.175 2.370 6.345 7.410 ;
      RECT 6.965 2.370 7.135 7.410 ;
      RECT 7.755 2.370 7.925 7.410 ;
      RECT 8.545 2.370 8.715 7.410 ;
      RECT 9.335 2.370 9.505 7.410 ;
      RECT 10.125 2.370 10.295 7.410 ;
      RECT 10.915 2.370 11.085 7.410 ;
      RECT 11.705 2.370 11.875 7.410 ;
      RECT 12.495 2.370 12.665 7.410 ;
      RECT 13.285 2.370 13.455 7.410 ;
      RECT 14.075 2.370 14.245 7.410 ;
      RECT 14.865 2.370 15.035 7.410 ;
      RECT 15.655 2.370 15.825 7.410 ;
      RECT 16.445 2.370 16.615 7.410 ;
      RECT 17.235 2.370 17.405 7.410 ;
      RECT 18.025 2.370 18.195 7.410 ;
      RECT 18.815 2.370 18.985 7.410 ;
      RECT 19.605 2.370 19.775 7.410 ;
      RECT 20.395 2.370 20.565 7.410 ;
      RECT 21.185 2.370 21.355 7.410 ;
      RECT 21.975 2.370 22.145 7.410 ;
      RECT 22.765 2.370 22.935 7.410 ;
      RECT 23.555 2.370 23.725 7.410 ;
      RECT 24.345 2.370 24.515 7.410 ;
      RECT 25.135 2.370 25.305 7.410 ;
      RECT 25.925 2.370 26.095 7.410 ;
      RECT 26.715 2.370 26.885 7.410 ;
      RECT 27.505 2.370 27.675 7.410 ;
      RECT 28.295 2.370 28.465 7.410 ;
      RECT 29.085 2.370 29.255 7.410 ;
      RECT 29.875 2.370 30.045 7.410 ;
      RECT 30.665 2.370 30.835 7.410 ;
      RECT 31.455 2.370 31.625 7.410 ;
      RECT 32.245 2.370 32.415 7.410 ;
      RECT 33.035 2.370 33.205 7.410 ;
      RECT 33.825 2.370 33.995 7.410 ;
      RECT 34.220 1.760 34.785 2.090 ;
      RECT 34.615 2.090 34.785 7.410 ;
      RECT 0.180 0.180 36.040 0.590 ;
      RECT 0.180 0.590 0.590 7.790 ;
      RECT 35.630 0.590 36.040 7.790 ;
      RECT 0.180 7.790 36.040 8.200 ;
      RECT 0.180 8.200 0.590 8.930 ;
      RECT 35.630 8.200 36.040 8.930 ;
      RECT 0.180 8.930 36.040 9.340 ;
    LAYER met1 ;
      RECT 2.450 1.190 33.770 2.090 ;
      RECT 1.265 2.390 1.775 7.390 ;
      RECT 2.055 2.390 2.565 7.390 ;
      RECT 2.845 2.390 3.355 7.390 ;
      RECT 3.635 2.390 4.145 7.390 ;
      RECT 4.425 2.390 4.935 7.390 ;
      RECT 5.215 2.390 5.725 7.390 ;
      RECT 6.005 2.390 6.515 7.390 ;
      RECT 6.795 2.390 7.305 7.390 ;
      RECT 7.585 2.390 8.095 7.390 ;
      RECT 8.375 2.390 8.885 7.390 ;
      RECT 9.165 2.390 9.675 7.390 ;
      RECT 9.955 2.390 10.465 7.390 ;
      RECT 10.745 2.390 11.255 7.390 ;
      RECT 11.535 2.390 12.045 7.390 ;
      RECT 12.325 2.390 12.835 7.390 ;
      RECT 13.115 2.390 13.625 7.390 ;
      RECT 13.905 2.390 14.415 7.390 ;
      RECT 14.695 2.390 15.205 7.390 ;
      RECT 15.485 2.390 15.995 7.390 ;
      RECT 16.275 2.390 16.785 7.390 ;
      RECT 17.065 2.390 17.575 7.390 ;
      RECT 17.855 2.390 18.365 7.390 ;
      RECT 18.645 2.390 19.155 7.390 ;
      RECT 19.435 2.390 19.945 7.390 ;
      RECT 20.225 2.390 20.735 7.390 ;
      RECT 21.015 2.390 21.525 7.390 ;
      RECT 21.805 2.390 22.315 7.390 ;
      RECT 22.595 2.390 23.105 7.390 ;
      RECT 23.385 2.390 23.895 7.390 ;
      RECT 24.175 2.390 24.685 7.390 ;
      RECT 24.965 2.390 25.475 7.390 ;
      RECT 25.755 2.390 26.265 7.390 ;
      RECT 26.545 2.390 27.055 7.390 ;
      RECT 27.335 2.390 27.845 7.390 ;
      RECT 28.125 2.390 28.635 7.390 ;
      RECT 28.915 2.390 29.425 7.390 ;
      RECT 29.705 2.390 30.215 7.390 ;
      RECT 30.495 2.390 31.005 7.390 ;
      RECT 31.285 2.390 31.795 7.390 ;
      RECT 32.075 2.390 32.585 7.390 ;
      RECT 32.865 2.390 33.375 7.390 ;
      RECT 33.655 2.390 34.165 7.390 ;
      RECT 34.445 2.390 34.955 7.390 ;
    LAYER met2 ;
      RECT 2.450 1.190 33.770 2.090 ;
      RECT 1.265 2.390 1.775 7.390 ;
      RECT 2.055 2.390 2.565 7.390 ;
      RECT 2.845 2.390 3.355 7.390 ;
      RECT 3.635 2.390 4.145 7.390 ;
      RECT 4.425 2.390 4.935 7.390 ;
      RECT 5.215 2.390 5.725 7.390 ;
      RECT 6.005 2.390 6.515 7.390 ;
      RECT 6.795 2.390 7.305 7.390 ;
      RECT 7.585 2.390 8.095 7.390 ;
      RECT 8.375 2.390 8.885 7.390 ;
      RECT 9.165 2.390 9.675 7.390 ;
      RECT 9.955 2.390 10.465 7.390 ;
      RECT 10.745 2.390 11.255 7.390 ;
      RECT 11.535 2.390 12.045 7.390 ;
      RECT 12.325 2.390 12.835 7.390 ;
      RECT 13.115 2.390 13.625 7.390 ;
      RECT 13.905 2.390 14.415 7.390 ;
      RECT 14.695 2.390 15.205 7.390 ;
      RECT 15.485 2.390 15.995 7.390 ;
      RECT 16.275 2.390 16.785 7.390 ;
      RECT 17.065 2.390 17.575 7.390 ;
      RECT 17.855 2.390 18.365 7.390 ;
      RECT 18.645 2.390 19.155 7.390 ;
      RECT 19.435 2.390 19.945 7.390 ;
      RECT 20.225 2.390 20.735 7.390 ;
      RECT 21.015 2.390 21.525 7.390 ;
      RECT 21.805 2.390 22.315 7.390 ;
      RECT 22.595 2.390 23.105 7.390 ;
      RECT 23.385 2.390 23.895 7.390 ;
      RECT 24.175 2.390 24.685 7.390 ;
      RECT 24.965 2.390 25.475 7.390 ;
      RECT 25.755 2.390 26.265 7.390 ;
      RECT 26.545 2.390 27.055 7.390 ;
      RECT 27.335 2.390 27.845 7.390 ;
      RECT 28.125 2.390 28.635 7.390 ;
      RECT 28.915 2.390 29.425 7.390 ;
      RECT 29.705 2.390 30.215 7.390 ;
      RECT 30.495 2.390 31.005 7.390 ;
      RECT 31.285 2.390 31.795 7.390 ;
      RECT 32.075 2.390 32.585 7.390 ;
      RECT 32.865 2.390 33.375 7.390 ;
      RECT 33.655 2.390 34.165 7.390 ;
      RECT 34.445 2.390 34.955 7.390 ;
    LAYER met3 ;
      RECT 1.265 2.490 34.955 3.490 ;
      RECT 1.265 3.990 34.955 4.990 ;
  END
END nmos_w5_l0p5_f40

END LIBRARY
