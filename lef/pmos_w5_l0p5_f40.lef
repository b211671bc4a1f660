# pmos_w5_l0p5_f40, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w5_l0p5_f40
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w5_l0p5_f40 0 0 ;
  SIZE 36.400 BY 9.820 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 4.140 35.045 5.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.540 1.340 33.860 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 2.640 35.045 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 36.070 0.740 ;
      LAYER met1 ;
        RECT 0.330 9.080 36.070 9.490 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 9.080 ;
      LAYER met1 ;
        RECT 35.660 0.740 36.070 9.080 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.710 1.910 33.690 2.240 ;
      RECT 1.525 1.910 2.090 2.240 ;
      RECT 1.525 2.240 1.695 7.560 ;
      RECT 2.315 2.520 2.485 7.560 ;
      RECT 3.105 2.520 3.275 7.560 ;
      RECT 3.895 2.520 4.065 7.560 ;
      RECT 4.685 2.520 4.855 7.560 ;
      RECT 5.475 2.520 5.645 7.560 ;
      RECT 6.265 2.520 6.435 7.560 ;
      RECT 7.055 2.520 7.225 7.560 ;
      RECT 7.845 2.520 8.015 7.560 ;
      RECT 8.635 2.520 8.805 7.560 ;
      RECT 9.425 2.520 9.595 7.560 ;
      RECT 10.215 2.520 10.385 7.560 ;
      RECT 11.005 2.520 11.175 7.560 ;
      RECT 11.795 2.520 11.965 7.560 ;
      RECT 12.585 2.520 12.755 7.560 ;
      RECT 13.375 2.520 13.545 7.560 ;
      RECT 14.165 2.520 14.335 7.560 ;
      RECT 14.955 2.520 15.125 7.560 ;
      RECT 15.745 2.520 15.915 7.560 ;
      RECT 16.535 2.520 16.705 7.560 ;
      RECT 17.325 2.520 17.495 7.560 ;
      RECT 18.115 2.520 18.285 7.560 ;
      RECT 18.905 2.520 19.075 7.560 ;
      RECT 19.695 2.520 19.865 7.560 ;
      RECT 20.485 2.520 20.655 7.560 ;
      RECT 21.275 2.520 21.445 7.560 ;
      RECT 22.065 2.520 22.235 7.560 ;
      RECT 22.855 2.520 23.025 7.560 ;
      RECT 23.645 2.520 23.815 7.560 ;
      RECT 24.435 2.520 24.605 7.560 ;
      RECT 25.225 2.520 25.395 7.560 ;
      RECT 26.015 2.520 26.185 7.560 ;
      RECT 26.805 2.520 26.975 7.560 ;
      RECT 27.595 2.520 27.765 7.560 ;
      RECT 28.385 2.520 28.555 7.560 ;
      RECT 29.175 2.520 29.345 7.560 ;
      RECT 29.965 2.520 30.135 7.560 ;
      RECT 30.755 2.520 30.925 7.560 ;
      RECT 31.545 2.520 31.715 7.560 ;
      RECT 32.335 2.520 32.505 7.560 ;
      RECT 33.125 2.520 33.295 7.560 ;
      RECT 33.915 2.520 34.085 7.560 ;
      RECT 34.310 1.910 34.875 2.240 ;
      RECT 34.705 2.240 34.875 7.560 ;
      RECT 0.330 0.330 36.070 0.740 ;
      RECT 0.330 0.740 0.740 7.940 ;
      RECT 35.660 0.740 36.070 7.940 ;
      RECT 0.330 7.940 36.070 8.350 ;
      RECT 0.330 8.350 0.740 9.080 ;
      RECT 35.660 8.350 36.070 9.080 ;
      RECT 0.330 9.080 36.070 9.490 ;
    LAYER met1 ;
      RECT 2.540 1.340 33.860 2.240 ;
      RECT 1.355 2.540 1.865 7.540 ;
      RECT 2.145 2.540 2.655 7.540 ;
      RECT 2.935 2.540 3.445 7.540 ;
      RECT 3.725 2.540 4.235 7.540 ;
      RECT 4.515 2.540 5.025 7.540 ;
      RECT 5.305 2.540 5.815 7.540 ;
      RECT 6.095 2.540 6.605 7.540 ;
      RECT 6.885 2.540 7.395 7.540 ;
      RECT 7.675 2.540 8.185 7.540 ;
      RECT 8.465 2.540 8.975 7.540 ;
      RECT 9.255 2.540 9.765 7.540 ;
      RECT 10.045 2.540 10.555 7.540 ;
      RECT 10.835 2.540 11.345 7.540 ;
      RECT 11.625 2.540 12.135 7.540 ;
      RECT 12.415 2.540 12.925 7.540 ;
      RECT 13.205 2.540 13.715 7.540 ;
      RECT 13.995 2.540 14.505 7.540 ;
      RECT 14.785 2.540 15.295 7.540 ;
      RECT 15.575 2.540 16.085 7.540 ;
      RECT 16.365 2.540 16.875 7.540 ;
      RECT 17.155 2.540 17.665 7.540 ;
      RECT 17.945 2.540 18.455 7.540 ;
      RECT 18.735 2.540 19.245 7.540 ;
      RECT 19.525 2.540 20.035 7.540 ;
      RECT 20.315 2.540 20.825 7.540 ;
      RECT 21.105 2.540 21.615 7.540 ;
      RECT 21.895 2.540 22.405 7.540 ;
      RECT 22.685 2.540 23.195 7.540 ;
      RECT 23.475 2.540 23.985 7.540 ;
      RECT 24.265 2.540 24.775 7.540 ;
      RECT 25.055 2.540 25.565 7.540 ;
      RECT 25.845 2.540 26.355 7.540 ;
      RECT 26.635 2.540 27.145 7.540 ;
      RECT 27.425 2.540 27.935 7.540 ;
      RECT 28.215 2.540 28.725 7.540 ;
      RECT 29.005 2.540 29.515 7.540 ;
      RECT 29.795 2.540 30.305 7.540 ;
      RECT 30.585 2.540 31.095 7.540 ;
      RECT 31.375 2.540 31.885 7.540 ;
      RECT 32.165 2.540 32.675 7.540 ;
      RECT 32.955 2.540 33.465 7.540 ;
      RECT 33.745 2.540 34.255 7.540 ;
      RECT 34.535 2.540 35.045 7.540 ;
    LAYER met2 ;
      RECT 2.540 1.340 33.860 2.240 ;
      RECT 1.355 2.540 1.865 7.540 ;
      RECT 2.145 2.540 2.655 7.540 ;
      RECT 2.935 2.540 3.445 7.540 ;
      RECT 3.725 2.540 4.235 7.540 ;
      RECT 4.515 2.540 5.025 7.540 ;
      RECT 5.305 2.540 5.815 7.540 ;
      RECT 6.095 2.540 6.605 7.540 ;
      RECT 6.885 2.540 7.395 7.540 ;
      RECT 7.675 2.540 8.185 7.540 ;
      RECT 8.465 2.540 8.975 7.540 ;
      RECT 9.255 2.540 9.765 7.540 ;
      RECT 10.045 2.540 10.555 7.540 ;
      RECT 10.835 2.540 11.345 7.540 ;
      RECT 11.625 2.540 12.135 7.540 ;
      RECT 12.415 2.540 12.925 7.540 ;
      RECT 13.205 2.540 13.715 7.540 ;
      RECT 13.995 2.540 14.505 7.540 ;
      RECT 14.785 2.540 15.295 7.540 ;
      RECT 15.575 2.540 16.085 7.540 ;
      RECT 16.365 2.540 16.875 7.540 ;
      RECT 17.155 2.540 17.665 7.540 ;
      RECT 17.945 2.540 18.455 7.540 ;
      RECT 18.735 2.540 19.245 7.540 ;
      RECT 19.525 2.540 20.035 7.540 ;
      RECT 20.315 2.540 20.825 7.540 ;
      RECT 21.105 2.540 21.615 7.540 ;
      RECT 21.895 2.540 22.405 7.540 ;
      RECT 22.685 2.540 23.195 7.540 ;
      RECT 23.475 2.540 23.985 7.540 ;
      RECT 24.265 2.540 24.775 7.540 ;
      RECT 25.055 2.540 25.565 7.540 ;
      RECT 25.845 2.540 26.355 7.540 ;
      RECT 26.635 2.540 27.145 7.540 ;
      RECT 27.425 2.540 27.935 7.540 ;
      RECT 28.215 2.540 28.725 7.540 ;
      RECT 29.005 2.540 29.515 7.540 ;
      RECT 29.795 2.540 30.305 7.540 ;
      RECT 30.585 2.540 31.095 7.540 ;
      RECT 31.375 2.540 31.885 7.540 ;
      RECT 32.165 2.540 32.675 7.540 ;
      RECT 32.955 2.540 33.465 7.540 ;
      RECT 33.745 2.540 34.255 7.540 ;
      RECT 34.535 2.540 35.045 7.540 ;
    LAYER met3 ;
      RECT 1.355 2.640 35.045 3.640 ;
      RECT 1.355 4.140 35.045 5.140 ;
  END
END pmos_w5_l0p5_f40

END LIBRARY
