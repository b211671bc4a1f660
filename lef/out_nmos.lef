# out_nmos, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO out_nmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN out_nmos 0 0 ;
  SIZE 123.360 BY 43.070 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 25.935 122.225 40.935 ;
      LAYER met4 ;
        RECT 61.180 42.070 62.180 43.070 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 21.685 122.225 25.435 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.320 1.135 118.040 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 2.435 122.225 21.185 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 123.235 0.535 ;
      LAYER met1 ;
        RECT 0.125 41.535 123.235 41.945 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 41.535 ;
      LAYER met1 ;
        RECT 122.825 0.535 123.235 41.535 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 5.490 1.705 117.870 2.035 ;
      RECT 2.055 1.705 3.370 2.035 ;
      RECT 2.055 2.035 2.225 12.355 ;
      RECT 4.345 2.315 4.515 12.355 ;
      RECT 6.635 2.315 6.805 12.355 ;
      RECT 8.925 2.315 9.095 12.355 ;
      RECT 11.215 2.315 11.385 12.355 ;
      RECT 13.505 2.315 13.675 12.355 ;
      RECT 15.795 2.315 15.965 12.355 ;
      RECT 18.085 2.315 18.255 12.355 ;
      RECT 20.375 2.315 20.545 12.355 ;
      RECT 22.665 2.315 22.835 12.355 ;
      RECT 24.955 2.315 25.125 12.355 ;
      RECT 27.245 2.315 27.415 12.355 ;
      RECT 29.535 2.315 29.705 12.355 ;
      RECT 31.825 2.315 31.995 12.355 ;
      RECT 34.115 2.315 34.285 12.355 ;
      RECT 36.405 2.315 36.575 12.355 ;
      RECT 38.695 2.315 38.865 12.355 ;
      RECT 40.985 2.315 41.155 12.355 ;
      RECT 43.275 2.315 43.445 12.355 ;
      RECT 45.565 2.315 45.735 12.355 ;
      RECT 47.855 2.315 48.025 12.355 ;
      RECT 50.145 2.315 50.315 12.355 ;
      RECT 52.435 2.315 52.605 12.355 ;
      RECT 54.725 2.315 54.895 12.355 ;
      RECT 57.015 2.315 57.185 12.355 ;
      RECT 59.305 2.315 59.475 12.355 ;
      RECT 61.595 2.315 61.765 12.355 ;
      RECT 63.885 2.315 64.055 12.355 ;
      RECT 66.175 2.315 66.345 12.355 ;
      RECT 68.465 2.315 68.635 12.355 ;
      RECT 70.755 2.315 70.925 12.355 ;
      RECT 73.045 2.315 73.215 12.355 ;
      RECT 75.335 2.315 75.505 12.355 ;
      RECT 77.625 2.315 77.795 12.355 ;
      RECT 79.915 2.315 80.085 12.355 ;
      RECT 82.205 2.315 82.375 12.355 ;
      RECT 84.495 2.315 84.665 12.355 ;
      RECT 86.785 2.315 86.955 12.355 ;
      RECT 89.075 2.315 89.245 12.355 ;
      RECT 91.365 2.315 91.535 12.355 ;
      RECT 93.655 2.315 93.825 12.355 ;
      RECT 95.945 2.315 96.115 12.355 ;
      RECT 98.235 2.315 98.405 12.355 ;
      RECT 100.525 2.315 100.695 12.355 ;
      RECT 102.815 2.315 102.985 12.355 ;
      RECT 105.105 2.315 105.275 12.355 ;
      RECT 107.395 2.315 107.565 12.355 ;
      RECT 109.685 2.315 109.855 12.355 ;
      RECT 111.975 2.315 112.145 12.355 ;
      RECT 114.265 2.315 114.435 12.355 ;
      RECT 116.555 2.315 116.725 12.355 ;
      RECT 118.845 2.315 119.015 12.355 ;
      RECT 119.990 1.705 121.305 2.035 ;
      RECT 121.135 2.035 121.305 12.355 ;
      RECT 0.125 0.125 123.235 0.535 ;
      RECT 0.125 0.535 0.535 12.735 ;
      RECT 122.825 0.535 123.235 12.735 ;
      RECT 0.125 12.735 123.235 13.145 ;
      RECT 0.125 13.145 0.535 41.535 ;
      RECT 122.825 13.145 123.235 41.535 ;
      RECT 0.125 41.535 123.235 41.945 ;
    LAYER met1 ;
      RECT 5.320 1.135 118.040 2.035 ;
      RECT 1.135 2.335 3.145 21.185 ;
      RECT 3.425 2.335 5.435 21.185 ;
      RECT 8.005 2.335 10.015 21.185 ;
      RECT 12.585 2.335 14.595 21.185 ;
      RECT 17.165 2.335 19.175 21.185 ;
      RECT 21.745 2.335 23.755 21.185 ;
      RECT 26.325 2.335 28.335 21.185 ;
      RECT 30.905 2.335 32.915 21.185 ;
      RECT 35.485 2.335 37.495 21.185 ;
      RECT 40.065 2.335 42.075 21.185 ;
      RECT 44.645 2.335 46.655 21.185 ;
      RECT 49.225 2.335 51.235 21.185 ;
      RECT 53.805 2.335 55.815 21.185 ;
      RECT 58.385 2.335 60.395 21.185 ;
      RECT 62.965 2.335 64.975 21.185 ;
      RECT 67.545 2.335 69.555 21.185 ;
      RECT 72.125 2.335 74.135 21.185 ;
      RECT 76.705 2.335 78.715 21.185 ;
      RECT 81.285 2.335 83.295 21.185 ;
      RECT 85.865 2.335 87.875 21.185 ;
      RECT 90.445 2.335 92.455 21.185 ;
      RECT 95.025 2.335 97.035 21.185 ;
      RECT 99.605 2.335 101.615 21.185 ;
      RECT 104.185 2.335 106.195 21.185 ;
      RECT 108.765 2.335 110.775 21.185 ;
      RECT 113.345 2.335 115.355 21.185 ;
      RECT 117.925 2.335 119.935 21.185 ;
      RECT 120.215 2.335 122.225 21.185 ;
      RECT 19.455 2.335 21.465 25.435 ;
      RECT 46.935 2.335 48.945 25.435 ;
      RECT 60.675 2.335 62.685 25.435 ;
      RECT 74.415 2.335 76.425 25.435 ;
      RECT 101.895 2.335 103.905 25.435 ;
      RECT 5.715 2.335 7.725 40.935 ;
      RECT 10.295 2.335 12.305 40.935 ;
      RECT 14.875 2.335 16.885 40.935 ;
      RECT 24.035 2.335 26.045 40.935 ;
      RECT 28.615 2.335 30.625 40.935 ;
      RECT 33.195 2.335 35.205 40.935 ;
      RECT 37.775 2.335 39.785 40.935 ;
      RECT 42.355 2.335 44.365 40.935 ;
      RECT 51.515 2.335 53.525 40.935 ;
      RECT 56.095 2.335 58.105 40.935 ;
      RECT 65.255 2.335 67.265 40.935 ;
      RECT 69.835 2.335 71.845 40.935 ;
      RECT 78.995 2.335 81.005 40.935 ;
      RECT 83.575 2.335 85.585 40.935 ;
      RECT 88.155 2.335 90.165 40.935 ;
      RECT 92.735 2.335 94.745 40.935 ;
      RECT 97.315 2.335 99.325 40.935 ;
      RECT 106.475 2.335 108.485 40.935 ;
      RECT 111.055 2.335 113.065 40.935 ;
      RECT 115.635 2.335 117.645 40.935 ;
    LAYER met2 ;
      RECT 5.320 1.135 118.040 2.035 ;
      RECT 1.135 2.335 3.145 21.185 ;
      RECT 3.425 2.335 5.435 21.185 ;
      RECT 8.005 2.335 10.015 21.185 ;
      RECT 12.585 2.335 14.595 21.185 ;
      RECT 17.165 2.335 19.175 21.185 ;
      RECT 21.745 2.335 23.755 21.185 ;
      RECT 26.325 2.335 28.335 21.185 ;
      RECT 30.905 2.335 32.915 21.185 ;
      RECT 35.485 2.335 37.495 21.185 ;
      RECT 40.065 2.335 42.075 21.185 ;
      RECT 44.645 2.335 46.655 21.185 ;
      RECT 49.225 2.335 51.235 21.185 ;
      RECT 53.805 2.335 55.815 21.185 ;
      RECT 58.385 2.335 60.395 21.185 ;
      RECT 62.965 2.335 64.975 21.185 ;
      RECT 67.545 2.335 69.555 21.185 ;
      RECT 72.125 2.335 74.135 21.185 ;
      RECT 76.705 2.335 78.715 21.185 ;
      RECT 81.285 2.335 83.295 21.185 ;
      RECT 85.865 2.335 87.875 21.185 ;
      RECT 90.445 2.335 92.455 21.185 ;
      RECT 95.025 2.335 97.035 21.185 ;
      RECT 99.605 2.335 101.615 21.185 ;
      RECT 104.185 2.335 106.195 21.185 ;
      RECT 108.765 2.335 110.775 21.185 ;
      RECT 113.345 2.335 115.355 21.185 ;
      RECT 117.925 2.335 119.935 21.185 ;
      RECT 120.215 2.335 122.225 21.185 ;
      RECT 19.455 2.335 21.465 25.435 ;
      RECT 46.935 2.335 48.945 25.435 ;
      RECT 60.675 2.335 62.685 25.435 ;
      RECT 74.415 2.335 76.425 25.435 ;
      RECT 101.895 2.335 103.905 25.435 ;
      RECT 5.715 2.335 7.725 40.935 ;
      RECT 10.295 2.335 12.305 40.935 ;
      RECT 14.875 2.335 16.885 40.935 ;
      RECT 24.035 2.335 26.045 40.935 ;
      RECT 28.615 2.335 30.625 40.935 ;
      RECT 33.195 2.335 35.205 40.935 ;
      RECT 37.775 2.335 39.785 40.935 ;
      RECT 42.355 2.335 44.365 40.935 ;
      RECT 51.515 2.335 53.525 40.935 ;
      RECT 56.095 2.335 58.105 40.935 ;
      RECT 65.255 2.335 67.265 40.935 ;
      RECT 69.835 2.335 71.845 40.935 ;
      RECT 78.995 2.335 81.005 40.935 ;
      RECT 83.575 2.335 85.585 40.935 ;
      RECT 88.155 2.335 90.165 40.935 ;
      RECT 92.735 2.335 94.745 40.935 ;
      RECT 97.315 2.335 99.325 40.935 ;
      RECT 106.475 2.335 108.485 40.935 ;
      RECT 111.055 2.335 113.065 40.935 ;
      RECT 115.635 2.335 117.645 40.935 ;
    LAYER met3 ;
      RECT 1.135 2.435 122.225 21.185 ;
      RECT 1.135 21.685 122.225 25.435 ;
      RECT 1.135 25.935 122.225 40.935 ;
    LAYER met4 ;
      RECT 61.180 40.935 62.180 42.070 ;
  END
END out_nmos

END LIBRARY
