# nmos_w27p39_l0p5_f40, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w27p39_l0p5_f40
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w27p39_l0p5_f40 0 0 ;
  SIZE 36.220 BY 31.910 ;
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
        RECT 0.180 31.320 36.040 31.730 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 31.320 ;
      LAYER met1 ;
        RECT 35.630 0.590 36.040 31.320 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.620 1.760 33.600 2.090 ;
      RECT 1.435 1.760 2.000 2.090 ;
      RECT 1.435 2.090 1.605 29.800 ;
      RECT 2.225 2.370 2.395 29.800 ;
      RECT 3.015 2.370 3.185 29.800 ;
      RECT 3.805 2.370 3.975 29.800 ;
      RECT 4.595 2.370 4.765 29.800 ;
      RECT 5.385 2.370 5.555 29.800 ;
      RECT 6.175 2.370 6.345 29.800 ;
      RECT 6.965 2.370 7.135 29.800 ;
      RECT 7.755 2.370 7.925 29.800 ;
      RECT 8.545 2.370 8.715 29.800 ;
      RECT 9.335 2.370 9.505 29.800 ;
      RECT 10.125 2.370 10.295 29.800 ;
      RECT 10.915 2.370 11.085 29.800 ;
      RECT 11.705 2.370 11.875 29.800 ;
      RECT 12.495 2.370 12.665 29.800 ;
      RECT 13.285 2.370 13.455 29.800 ;
      RECT 14.075 2.370 14.245 29.800 ;
      RECT 14.865 2.370 15.035 29.800 ;
      RECT 15.655 2.370 15.825 29.800 ;
      RECT 16.445 2.370 16.615 29.800 ;
      RECT 17.235 2.370 17.405 29.800 ;
      RECT 18.025 2.370 18.195 29.800 ;
      RECT 18.815 2.370 18.985 29.800 ;
      RECT 19.605 2.370 19.775 29.800 ;
      RECT 20.395 2.370 20.565 29.800 ;
      RECT 21.185 2.370 21.355 29.800 ;
      RECT 21.975 2.370 22.145 29.800 ;
      RECT 22.765 2.370 22.935 29.800 ;
      RECT 23.555 2.370 23.725 29.800 ;
      RECT 24.345 2.370 24.515 29.800 ;
      RECT 25.135 2.370 25.305 29.800 ;
      RECT 25.925 2.370 26.095 29.800 ;
      RECT 26.715 2.370 26.885 29.800 ;
      RECT 27.505 2.370 27.675 29.800 ;
      RECT 28.295 2.370 28.465 29.800 ;
      RECT 29.085 2.370 29.255 29.800 ;
      RECT 29.875 2.370 30.045 29.800 ;
      RECT 30.665 2.370 30.835 29.800 ;
      RECT 31.455 2.370 31.625 29.800 ;
      RECT 32.245 2.370 32.415 29.800 ;
      RECT 33.035 2.370 33.205 29.800 ;
      RECT 33.825 2.370 33.995 29.800 ;
      RECT 34.220 1.760 34.785 2.090 ;
      RECT 34.615 2.090 34.785 29.800 ;
      RECT 0.180 0.180 36.040 0.590 ;
      RECT 0.180 0.590 0.590 30.180 ;
      RECT 35.630 0.590 36.040 30.180 ;
      RECT 0.180 30.180 36.040 30.590 ;
      RECT 0.180 30.590 0.590 31.320 ;
      RECT 35.630 30.590 36.040 31.320 ;
      RECT 0.180 31.320 36.040 31.730 ;
    LAYER met1 ;
      RECT 2.450 1.190 33.770 2.090 ;
      RECT 1.265 2.390 1.775 29.780 ;
      RECT 2.055 2.390 2.565 29.780 ;
      RECT 2.845 2.390 3.355 29.780 ;
      RECT 3.635 2.390 4.145 29.780 ;
      RECT 4.425 2.390 4.935 29.780 ;
      RECT 5.215 2.390 5.725 29.780 ;
      RECT 6.005 2.390 6.515 29.780 ;
      RECT 6.795 2.390 7.305 29.780 ;
      RECT 7.585 2.390 8.095 29.780 ;
      RECT 8.375 2.390 8.885 29.780 ;
      RECT 9.165 2.390 9.675 29.780 ;
      RECT 9.955 2.390 10.465 29.780 ;
      RECT 10.745 2.390 11.255 29.780 ;
      RECT 11.535 2.390 12.045 29.780 ;
      RECT 12.325 2.390 12.835 29.780 ;
      RECT 13.115 2.390 13.625 29.780 ;
      RECT 13.905 2.390 14.415 29.780 ;
      RECT 14.695 2.390 15.205 29.780 ;
      RECT 15.485 2.390 15.995 29.780 ;
      RECT 16.275 2.390 16.785 29.780 ;
      RECT 17.065 2.390 17.575 29.780 ;
      RECT 17.855 2.390 18.365 29.780 ;
      RECT 18.645 2.390 19.155 29.780 ;
      RECT 19.435 2.390 19.945 29.780 ;
      RECT 20.225 2.390 20.735 29.780 ;
      RECT 21.015 2.390 21.525 29.780 ;
      RECT 21.805 2.390 22.315 29.780 ;
      RECT 22.595 2.390 23.105 29.780 ;
      RECT 23.385 2.390 23.895 29.780 ;
      RECT 24.175 2.390 24.685 29.780 ;
      RECT 24.965 2.390 25.475 29.780 ;
      RECT 25.755 2.390 26.265 29.780 ;
      RECT 26.545 2.390 27.055 29.780 ;
      RECT 27.335 2.390 27.845 29.780 ;
      RECT 28.125 2.390 28.635 29.780 ;
      RECT 28.915 2.390 29.425 29.780 ;
      RECT 29.705 2.390 30.215 29.780 ;
      RECT 30.495 2.390 31.005 29.780 ;
      RECT 31.285 2.390 31.795 29.780 ;
      RECT 32.075 2.390 32.585 29.780 ;
      RECT 32.865 2.390 33.375 29.780 ;
      RECT 33.655 2.390 34.165 29.780 ;
      RECT 34.445 2.390 34.955 29.780 ;
    LAYER met2 ;
      RECT 2.450 1.190 33.770 2.090 ;
      RECT 1.265 2.390 1.775 29.780 ;
      RECT 2.055 2.390 2.565 29.780 ;
      RECT 2.845 2.390 3.355 29.780 ;
      RECT 3.635 2.390 4.145 29.780 ;
      RECT 4.425 2.390 4.935 29.780 ;
      RECT 5.215 2.390 5.725 29.780 ;
      RECT 6.005 2.390 6.515 29.780 ;
      RECT 6.795 2.390 7.305 29.780 ;
      RECT 7.585 2.390 8.095 29.780 ;
      RECT 8.375 2.390 8.885 29.780 ;
      RECT 9.165 2.390 9.675 29.780 ;
      RECT 9.955 2.390 10.465 29.780 ;
      RECT 10.745 2.390 11.255 29.780 ;
      RECT 11.535 2.390 12.045 29.780 ;
      RECT 12.325 2.390 12.835 29.780 ;
      RECT 13.115 2.390 13.625 29.780 ;
      RECT 13.905 2.390 14.415 29.780 ;
      RECT 14.695 2.390 15.205 29.780 ;
      RECT 15.485 2.390 15.995 29.780 ;
      RECT 16.275 2.390 16.785 29.780 ;
      RECT 17.065 2.390 17.575 29.780 ;
      RECT 17.855 2.390 18.365 29.780 ;
      RECT 18.645 2.390 19.155 29.780 ;
      RECT 19.435 2.390 19.945 29.780 ;
      RECT 20.225 2.390 20.735 29.780 ;
      RECT 21.015 2.390 21.525 29.780 ;
      RECT 21.805 2.390 22.315 29.780 ;
      RECT 22.595 2.390 23.105 29.780 ;
      RECT 23.385 2.390 23.895 29.780 ;
      RECT 24.175 2.390 24.685 29.780 ;
      RECT 24.965 2.390 25.475 29.780 ;
      RECT 25.755 2.390 26.265 29.780 ;
      RECT 26.545 2.390 27.055 29.780 ;
      RECT 27.335 2.390 27.845 29.780 ;
      RECT 28.125 2.390 28.635 29.780 ;
      RECT 28.915 2.390 29.425 29.780 ;
      RECT 29.705 2.390 30.215 29.780 ;
      RECT 30.495 2.390 31.005 29.780 ;
      RECT 31.285 2.390 31.795 29.780 ;
      RECT 32.075 2.390 32.585 29.780 ;
      RECT 32.865 2.390 33.375 29.780 ;
      RECT 33.655 2.390 34.165 29.780 ;
      RECT 34.445 2.390 34.955 29.780 ;
    LAYER met3 ;
      RECT 1.265 2.490 34.955 3.490 ;
      RECT 1.265 3.990 34.955 4.990 ;
  END
END nmos_w27p39_l0p5_f40

END LIBRARY
