# out_nmos, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO out_nmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN out_nmos 0 0 ;
  SIZE 134.860 BY 43.070 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 25.935 133.725 40.935 ;
      LAYER met4 ;
        RECT 66.930 42.070 67.930 43.070 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 21.685 133.725 25.435 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.320 1.135 131.540 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 2.435 133.725 21.185 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 134.735 0.535 ;
      LAYER met1 ;
        RECT 0.125 41.535 134.735 41.945 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 41.535 ;
      LAYER met1 ;
        RECT 134.325 0.535 134.735 41.535 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 3.490 1.705 131.370 2.035 ;
      RECT 67.345 2.315 67.515 7.355 ;
      RECT 0.125 0.125 134.735 0.535 ;
      RECT 0.125 0.535 0.535 7.735 ;
      RECT 134.325 0.535 134.735 7.735 ;
      RECT 0.125 7.735 134.735 8.145 ;
      RECT 0.125 8.145 0.535 41.535 ;
      RECT 134.325 8.145 134.735 41.535 ;
      RECT 0.125 41.535 134.735 41.945 ;
      RECT 4.135 2.315 4.305 7.355 ;
      RECT 5.425 2.315 5.595 7.355 ;
      RECT 6.715 2.315 6.885 7.355 ;
      RECT 8.005 2.315 8.175 7.355 ;
      RECT 9.295 2.315 9.465 7.355 ;
      RECT 10.585 2.315 10.755 7.355 ;
      RECT 11.875 2.315 12.045 7.355 ;
      RECT 13.165 2.315 13.335 7.355 ;
      RECT 14.455 2.315 14.625 7.355 ;
      RECT 15.745 2.315 15.915 7.355 ;
      RECT 17.035 2.315 17.205 7.355 ;
      RECT 18.325 2.315 18.495 7.355 ;
      RECT 19.615 2.315 19.785 7.355 ;
      RECT 20.905 2.315 21.075 7.355 ;
      RECT 22.195 2.315 22.365 7.355 ;
      RECT 23.485 2.315 23.655 7.355 ;
      RECT 24.775 2.315 24.945 7.355 ;
      RECT 26.065 2.315 26.235 7.355 ;
      RECT 27.355 2.315 27.525 7.355 ;
      RECT 28.645 2.315 28.815 7.355 ;
      RECT 29.935 2.315 30.105 7.355 ;
      RECT 31.225 2.315 31.395 7.355 ;
      RECT 32.515 2.315 32.685 7.355 ;
      RECT 33.805 2.315 33.975 7.355 ;
      RECT 35.095 2.315 35.265 7.355 ;
      RECT 36.385 2.315 36.555 7.355 ;
      RECT 37.675 2.315 37.845 7.355 ;
      RECT 38.965 2.315 39.135 7.355 ;
      RECT 40.255 2.315 40.425 7.355 ;
      RECT 41.545 2.315 41.715 7.355 ;
      RECT 42.835 2.315 43.005 7.355 ;
      RECT 44.125 2.315 44.295 7.355 ;
      RECT 45.415 2.315 45.585 7.355 ;
      RECT 46.705 2.315 46.875 7.355 ;
      RECT 47.995 2.315 48.165 7.355 ;
      RECT 49.285 2.315 49.455 7.355 ;
      RECT 50.575 2.315 50.745 7.355 ;
      RECT 51.865 2.315 52.035 7.355 ;
      RECT 53.155 2.315 53.325 7.355 ;
      RECT 54.445 2.315 54.615 7.355 ;
      RECT 55.735 2.315 55.905 7.355 ;
      RECT 57.025 2.315 57.195 7.355 ;
      RECT 58.315 2.315 58.485 7.355 ;
      RECT 59.605 2.315 59.775 7.355 ;
      RECT 60.895 2.315 61.065 7.355 ;
      RECT 62.185 2.315 62.355 7.355 ;
      RECT 63.475 2.315 63.645 7.355 ;
      RECT 64.765 2.315 64.935 7.355 ;
      RECT 66.055 2.315 66.225 7.355 ;
      RECT 1.555 1.705 2.370 2.035 ;
      RECT 1.555 2.035 1.725 7.355 ;
      RECT 2.845 2.315 3.015 7.355 ;
      RECT 69.925 2.315 70.095 7.355 ;
      RECT 71.215 2.315 71.385 7.355 ;
      RECT 72.505 2.315 72.675 7.355 ;
      RECT 73.795 2.315 73.965 7.355 ;
      RECT 75.085 2.315 75.255 7.355 ;
      RECT 76.375 2.315 76.545 7.355 ;
      RECT 77.665 2.315 77.835 7.355 ;
      RECT 78.955 2.315 79.125 7.355 ;
      RECT 80.245 2.315 80.415 7.355 ;
      RECT 81.535 2.315 81.705 7.355 ;
      RECT 82.825 2.315 82.995 7.355 ;
      RECT 84.115 2.315 84.285 7.355 ;
      RECT 85.405 2.315 85.575 7.355 ;
      RECT 86.695 2.315 86.865 7.355 ;
      RECT 87.985 2.315 88.155 7.355 ;
      RECT 89.275 2.315 89.445 7.355 ;
      RECT 90.565 2.315 90.735 7.355 ;
      RECT 91.855 2.315 92.025 7.355 ;
      RECT 93.145 2.315 93.315 7.355 ;
      RECT 94.435 2.315 94.605 7.355 ;
      RECT 95.725 2.315 95.895 7.355 ;
      RECT 97.015 2.315 97.185 7.355 ;
      RECT 98.305 2.315 98.475 7.355 ;
      RECT 99.595 2.315 99.765 7.355 ;
      RECT 100.885 2.315 101.055 7.355 ;
      RECT 102.175 2.315 102.345 7.355 ;
      RECT 103.465 2.315 103.635 7.355 ;
      RECT 104.755 2.315 104.925 7.355 ;
      RECT 106.045 2.315 106.215 7.355 ;
      RECT 107.335 2.315 107.505 7.355 ;
      RECT 108.625 2.315 108.795 7.355 ;
      RECT 109.915 2.315 110.085 7.355 ;
      RECT 111.205 2.315 111.375 7.355 ;
      RECT 112.495 2.315 112.665 7.355 ;
      RECT 113.785 2.315 113.955 7.355 ;
      RECT 115.075 2.315 115.245 7.355 ;
      RECT 116.365 2.315 116.535 7.355 ;
      RECT 117.655 2.315 117.825 7.355 ;
      RECT 118.945 2.315 119.115 7.355 ;
      RECT 120.235 2.315 120.405 7.355 ;
      RECT 121.525 2.315 121.695 7.355 ;
      RECT 122.815 2.315 122.985 7.355 ;
      RECT 124.105 2.315 124.275 7.355 ;
      RECT 125.395 2.315 125.565 7.355 ;
      RECT 126.685 2.315 126.855 7.355 ;
      RECT 127.975 2.315 128.145 7.355 ;
      RECT 129.265 2.315 129.435 7.355 ;
      RECT 130.555 2.315 130.725 7.355 ;
      RECT 131.845 2.315 132.015 7.355 ;
      RECT 132.490 1.705 133.305 2.035 ;
      RECT 133.135 2.035 133.305 7.355 ;
      RECT 68.635 2.315 68.805 7.355 ;
    LAYER met1 ;
      RECT 3.320 1.135 131.540 2.035 ;
      RECT 1.135 2.335 2.145 21.185 ;
      RECT 2.425 2.335 3.435 21.185 ;
      RECT 5.005 2.335 6.015 21.185 ;
      RECT 7.585 2.335 8.595 21.185 ;
      RECT 10.165 2.335 11.175 21.185 ;
      RECT 12.745 2.335 13.755 21.185 ;
      RECT 15.325 2.335 16.335 21.185 ;
      RECT 17.905 2.335 18.915 21.185 ;
      RECT 20.485 2.335 21.495 21.185 ;
      RECT 23.065 2.335 24.075 21.185 ;
      RECT 25.645 2.335 26.655 21.185 ;
      RECT 28.225 2.335 29.235 21.185 ;
      RECT 30.805 2.335 31.815 21.185 ;
      RECT 33.385 2.335 34.395 21.185 ;
      RECT 35.965 2.335 36.975 21.185 ;
      RECT 38.545 2.335 39.555 21.185 ;
      RECT 41.125 2.335 42.135 21.185 ;
      RECT 43.705 2.335 44.715 21.185 ;
      RECT 46.285 2.335 47.295 21.185 ;
      RECT 48.865 2.335 49.875 21.185 ;
      RECT 51.445 2.335 52.455 21.185 ;
      RECT 54.025 2.335 55.035 21.185 ;
      RECT 56.605 2.335 57.615 21.185 ;
      RECT 59.185 2.335 60.195 21.185 ;
      RECT 61.765 2.335 62.775 21.185 ;
      RECT 64.345 2.335 65.355 21.185 ;
      RECT 66.925 2.335 67.935 21.185 ;
      RECT 69.505 2.335 70.515 21.185 ;
      RECT 72.085 2.335 73.095 21.185 ;
      RECT 74.665 2.335 75.675 21.185 ;
      RECT 77.245 2.335 78.255 21.185 ;
      RECT 79.825 2.335 80.835 21.185 ;
      RECT 82.405 2.335 83.415 21.185 ;
      RECT 84.985 2.335 85.995 21.185 ;
      RECT 87.565 2.335 88.575 21.185 ;
      RECT 90.145 2.335 91.155 21.185 ;
      RECT 92.725 2.335 93.735 21.185 ;
      RECT 95.305 2.335 96.315 21.185 ;
      RECT 97.885 2.335 98.895 21.185 ;
      RECT 100.465 2.335 101.475 21.185 ;
      RECT 103.045 2.335 104.055 21.185 ;
      RECT 105.625 2.335 106.635 21.185 ;
      RECT 108.205 2.335 109.215 21.185 ;
      RECT 110.785 2.335 111.795 21.185 ;
      RECT 113.365 2.335 114.375 21.185 ;
      RECT 115.945 2.335 116.955 21.185 ;
      RECT 118.525 2.335 119.535 21.185 ;
      RECT 121.105 2.335 122.115 21.185 ;
      RECT 123.685 2.335 124.695 21.185 ;
      RECT 126.265 2.335 127.275 21.185 ;
      RECT 128.845 2.335 129.855 21.185 ;
      RECT 131.425 2.335 132.435 21.185 ;
      RECT 132.715 2.335 133.725 21.185 ;
      RECT 8.875 2.335 9.885 25.435 ;
      RECT 21.775 2.335 22.785 25.435 ;
      RECT 34.675 2.335 35.685 25.435 ;
      RECT 47.575 2.335 48.585 25.435 ;
      RECT 60.475 2.335 61.485 25.435 ;
      RECT 73.375 2.335 74.385 25.435 ;
      RECT 86.275 2.335 87.285 25.435 ;
      RECT 99.175 2.335 100.185 25.435 ;
      RECT 112.075 2.335 113.085 25.435 ;
      RECT 124.975 2.335 125.985 25.435 ;
      RECT 3.715 2.335 4.725 40.935 ;
      RECT 6.295 2.335 7.305 40.935 ;
      RECT 11.455 2.335 12.465 40.935 ;
      RECT 14.035 2.335 15.045 40.935 ;
      RECT 16.615 2.335 17.625 40.935 ;
      RECT 19.195 2.335 20.205 40.935 ;
      RECT 24.355 2.335 25.365 40.935 ;
      RECT 26.935 2.335 27.945 40.935 ;
      RECT 29.515 2.335 30.525 40.935 ;
      RECT 32.095 2.335 33.105 40.935 ;
      RECT 37.255 2.335 38.265 40.935 ;
      RECT 39.835 2.335 40.845 40.935 ;
      RECT 42.415 2.335 43.425 40.935 ;
      RECT 44.995 2.335 46.005 40.935 ;
      RECT 50.155 2.335 51.165 40.935 ;
      RECT 52.735 2.335 53.745 40.935 ;
      RECT 55.315 2.335 56.325 40.935 ;
      RECT 57.895 2.335 58.905 40.935 ;
      RECT 63.055 2.335 64.065 40.935 ;
      RECT 65.635 2.335 66.645 40.935 ;
      RECT 68.215 2.335 69.225 40.935 ;
      RECT 70.795 2.335 71.805 40.935 ;
      RECT 75.955 2.335 76.965 40.935 ;
      RECT 78.535 2.335 79.545 40.935 ;
      RECT 81.115 2.335 82.125 40.935 ;
      RECT 83.695 2.335 84.705 40.935 ;
      RECT 88.855 2.335 89.865 40.935 ;
      RECT 91.435 2.335 92.445 40.935 ;
      RECT 94.015 2.335 95.025 40.935 ;
      RECT 96.595 2.335 97.605 40.935 ;
      RECT 101.755 2.335 102.765 40.935 ;
      RECT 104.335 2.335 105.345 40.935 ;
      RECT 106.915 2.335 107.925 40.935 ;
      RECT 109.495 2.335 110.505 40.935 ;
      RECT 114.655 2.335 115.665 40.935 ;
      RECT 117.235 2.335 118.245 40.935 ;
      RECT 119.815 2.335 120.825 40.935 ;
      RECT 122.395 2.335 123.405 40.935 ;
      RECT 127.555 2.335 128.565 40.935 ;
      RECT 130.135 2.335 131.145 40.935 ;
    LAYER met2 ;
      RECT 3.320 1.135 131.540 2.035 ;
      RECT 1.135 2.335 2.145 21.185 ;
      RECT 2.425 2.335 3.435 21.185 ;
      RECT 5.005 2.335 6.015 21.185 ;
      RECT 7.585 2.335 8.595 21.185 ;
      RECT 10.165 2.335 11.175 21.185 ;
      RECT 12.745 2.335 13.755 21.185 ;
      RECT 15.325 2.335 16.335 21.185 ;
      RECT 17.905 2.335 18.915 21.185 ;
      RECT 20.485 2.335 21.495 21.185 ;
      RECT 23.065 2.335 24.075 21.185 ;
      RECT 25.645 2.335 26.655 21.185 ;
      RECT 28.225 2.335 29.235 21.185 ;
      RECT 30.805 2.335 31.815 21.185 ;
      RECT 33.385 2.335 34.395 21.185 ;
      RECT 35.965 2.335 36.975 21.185 ;
      RECT 38.545 2.335 39.555 21.185 ;
      RECT 41.125 2.335 42.135 21.185 ;
      RECT 43.705 2.335 44.715 21.185 ;
      RECT 46.285 2.335 47.295 21.185 ;
      RECT 48.865 2.335 49.875 21.185 ;
      RECT 51.445 2.335 52.455 21.185 ;
      RECT 54.025 2.335 55.035 21.185 ;
      RECT 56.605 2.335 57.615 21.185 ;
      RECT 59.185 2.335 60.195 21.185 ;
      RECT 61.765 2.335 62.775 21.185 ;
      RECT 64.345 2.335 65.355 21.185 ;
      RECT 66.925 2.335 67.935 21.185 ;
      RECT 69.505 2.335 70.515 21.185 ;
      RECT 72.085 2.335 73.095 21.185 ;
      RECT 74.665 2.335 75.675 21.185 ;
      RECT 77.245 2.335 78.255 21.185 ;
      RECT 79.825 2.335 80.835 21.185 ;
      RECT 82.405 2.335 83.415 21.185 ;
      RECT 84.985 2.335 85.995 21.185 ;
      RECT 87.565 2.335 88.575 21.185 ;
      RECT 90.145 2.335 91.155 21.185 ;
      RECT 92.725 2.335 93.735 21.185 ;
      RECT 95.305 2.335 96.315 21.185 ;
      RECT 97.885 2.335 98.895 21.185 ;
      RECT 100.465 2.335 101.475 21.185 ;
      RECT 103.045 2.335 104.055 21.185 ;
      RECT 105.625 2.335 106.635 21.185 ;
      RECT 108.205 2.335 109.215 21.185 ;
      RECT 110.785 2.335 111.795 21.185 ;
      RECT 113.365 2.335 114.375 21.185 ;
      RECT 115.945 2.335 116.955 21.185 ;
      RECT 118.525 2.335 119.535 21.185 ;
      RECT 121.105 2.335 122.115 21.185 ;
      RECT 123.685 2.335 124.695 21.185 ;
      RECT 126.265 2.335 127.275 21.185 ;
      RECT 128.845 2.335 129.855 21.185 ;
      RECT 131.425 2.335 132.435 21.185 ;
      RECT 132.715 2.335 133.725 21.185 ;
      RECT 8.875 2.335 9.885 25.435 ;
      RECT 21.775 2.335 22.785 25.435 ;
      RECT 34.675 2.335 35.685 25.435 ;
      RECT 47.575 2.335 48.585 25.435 ;
      RECT 60.475 2.335 61.485 25.435 ;
      RECT 73.375 2.335 74.385 25.435 ;
      RECT 86.275 2.335 87.285 25.435 ;
      RECT 99.175 2.335 100.185 25.435 ;
      RECT 112.075 2.335 113.085 25.435 ;
      RECT 124.975 2.335 125.985 25.435 ;
      RECT 3.715 2.335 4.725 40.935 ;
      RECT 6.295 2.335 7.305 40.935 ;
      RECT 11.455 2.335 12.465 40.935 ;
      RECT 14.035 2.335 15.045 40.935 ;
      RECT 16.615 2.335 17.625 40.935 ;
      RECT 19.195 2.335 20.205 40.935 ;
      RECT 24.355 2.335 25.365 40.935 ;
      RECT 26.935 2.335 27.945 40.935 ;
      RECT 29.515 2.335 30.525 40.935 ;
      RECT 32.095 2.335 33.105 40.935 ;
      RECT 37.255 2.335 38.265 40.935 ;
      RECT 39.835 2.335 40.845 40.935 ;
      RECT 42.415 2.335 43.425 40.935 ;
      RECT 44.995 2.335 46.005 40.935 ;
      RECT 50.155 2.335 51.165 40.935 ;
      RECT 52.735 2.335 53.745 40.935 ;
      RECT 55.315 2.335 56.325 40.935 ;
      RECT 57.895 2.335 58.905 40.935 ;
      RECT 63.055 2.335 64.065 40.935 ;
      RECT 65.635 2.335 66.645 40.935 ;
      RECT 68.215 2.335 69.225 40.935 ;
      RECT 70.795 2.335 71.805 40.935 ;
      RECT 75.955 2.335 76.965 40.935 ;
      RECT 78.535 2.335 79.545 40.935 ;
      RECT 81.115 2.335 82.125 40.935 ;
      RECT 83.695 2.335 84.705 40.935 ;
      RECT 88.855 2.335 89.865 40.935 ;
      RECT 91.435 2.335 92.445 40.935 ;
      RECT 94.015 2.335 95.025 40.935 ;
      RECT 96.595 2.335 97.605 40.935 ;
      RECT 101.755 2.335 102.765 40.935 ;
      RECT 104.335 2.335 105.345 40.935 ;
      RECT 106.915 2.335 107.925 40.935 ;
      RECT 109.495 2.335 110.505 40.935 ;
      RECT 114.655 2.335 115.665 40.935 ;
      RECT 117.235 2.335 118.245 40.935 ;
      RECT 119.815 2.335 120.825 40.935 ;
      RECT 122.395 2.335 123.405 40.935 ;
      RECT 127.555 2.335 128.565 40.935 ;
      RECT 130.135 2.335 131.145 40.935 ;
    LAYER met3 ;
      RECT 1.135 2.435 133.725 21.185 ;
      RECT 1.135 21.685 133.725 25.435 ;
      RECT 1.135 25.935 133.725 40.935 ;
    LAYER met4 ;
      RECT 66.930 40.935 67.930 42.070 ;
  END
END out_nmos

END LIBRARY
