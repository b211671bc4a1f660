# out_pmos, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO out_pmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN out_pmos 0 0 ;
  SIZE 94.665 BY 49.360 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 3.285 27.175 92.275 42.175 ;
      LAYER met4 ;
        RECT 47.280 48.360 48.280 49.360 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 3.285 22.925 92.275 26.675 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.375 2.375 91.090 3.275 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 3.285 3.675 92.275 22.425 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.365 1.365 93.300 1.775 ;
      LAYER met1 ;
        RECT 1.365 46.585 93.300 46.995 ;
      LAYER met1 ;
        RECT 1.365 1.775 1.775 46.585 ;
      LAYER met1 ;
        RECT 92.890 1.775 93.300 46.585 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 94.540 0.535 ;
      LAYER met1 ;
        RECT 0.125 47.825 94.540 48.235 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 47.825 ;
      LAYER met1 ;
        RECT 94.130 0.535 94.540 47.825 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 4.640 2.945 90.920 3.275 ;
      RECT 4.640 45.085 90.920 45.415 ;
      RECT 1.365 1.365 93.300 1.775 ;
      RECT 1.365 1.775 1.775 23.975 ;
      RECT 92.890 1.775 93.300 23.975 ;
      RECT 1.365 23.975 93.300 24.385 ;
      RECT 1.365 24.385 1.775 46.585 ;
      RECT 92.890 24.385 93.300 46.585 ;
      RECT 1.365 46.585 93.300 46.995 ;
      RECT 0.125 0.125 94.540 0.535 ;
      RECT 0.125 0.535 0.535 47.825 ;
      RECT 94.130 0.535 94.540 47.825 ;
      RECT 0.125 47.825 94.540 48.235 ;
      RECT 50.065 24.765 50.235 44.805 ;
      RECT 50.855 24.765 51.025 44.805 ;
      RECT 51.645 24.765 51.815 44.805 ;
      RECT 52.435 24.765 52.605 44.805 ;
      RECT 53.225 24.765 53.395 44.805 ;
      RECT 54.015 24.765 54.185 44.805 ;
      RECT 54.805 24.765 54.975 44.805 ;
      RECT 55.595 24.765 55.765 44.805 ;
      RECT 56.385 24.765 56.555 44.805 ;
      RECT 57.175 24.765 57.345 44.805 ;
      RECT 57.965 24.765 58.135 44.805 ;
      RECT 58.755 24.765 58.925 44.805 ;
      RECT 59.545 24.765 59.715 44.805 ;
      RECT 60.335 24.765 60.505 44.805 ;
      RECT 61.125 24.765 61.295 44.805 ;
      RECT 61.915 24.765 62.085 44.805 ;
      RECT 62.705 24.765 62.875 44.805 ;
      RECT 63.495 24.765 63.665 44.805 ;
      RECT 64.285 24.765 64.455 44.805 ;
      RECT 65.075 24.765 65.245 44.805 ;
      RECT 65.865 24.765 66.035 44.805 ;
      RECT 66.655 24.765 66.825 44.805 ;
      RECT 67.445 24.765 67.615 44.805 ;
      RECT 68.235 24.765 68.405 44.805 ;
      RECT 69.025 24.765 69.195 44.805 ;
      RECT 69.815 24.765 69.985 44.805 ;
      RECT 70.605 24.765 70.775 44.805 ;
      RECT 71.395 24.765 71.565 44.805 ;
      RECT 72.185 24.765 72.355 44.805 ;
      RECT 72.975 24.765 73.145 44.805 ;
      RECT 73.765 24.765 73.935 44.805 ;
      RECT 74.555 24.765 74.725 44.805 ;
      RECT 75.345 24.765 75.515 44.805 ;
      RECT 76.135 24.765 76.305 44.805 ;
      RECT 76.925 24.765 77.095 44.805 ;
      RECT 77.715 24.765 77.885 44.805 ;
      RECT 78.505 24.765 78.675 44.805 ;
      RECT 79.295 24.765 79.465 44.805 ;
      RECT 80.085 24.765 80.255 44.805 ;
      RECT 80.875 24.765 81.045 44.805 ;
      RECT 81.665 24.765 81.835 44.805 ;
      RECT 82.455 24.765 82.625 44.805 ;
      RECT 83.245 24.765 83.415 44.805 ;
      RECT 84.035 24.765 84.205 44.805 ;
      RECT 84.825 24.765 84.995 44.805 ;
      RECT 85.615 24.765 85.785 44.805 ;
      RECT 86.405 24.765 86.575 44.805 ;
      RECT 87.195 24.765 87.365 44.805 ;
      RECT 87.985 24.765 88.155 44.805 ;
      RECT 88.775 24.765 88.945 44.805 ;
      RECT 89.565 24.765 89.735 44.805 ;
      RECT 90.355 24.765 90.525 44.805 ;
      RECT 91.145 24.765 91.315 44.805 ;
      RECT 47.695 24.765 47.865 44.805 ;
      RECT 91.935 24.765 92.105 45.085 ;
      RECT 91.540 45.085 92.105 45.415 ;
      RECT 48.485 24.765 48.655 44.805 ;
      RECT 49.275 24.765 49.445 44.805 ;
      RECT 8.195 24.765 8.365 44.805 ;
      RECT 8.985 24.765 9.155 44.805 ;
      RECT 9.775 24.765 9.945 44.805 ;
      RECT 10.565 24.765 10.735 44.805 ;
      RECT 11.355 24.765 11.525 44.805 ;
      RECT 12.145 24.765 12.315 44.805 ;
      RECT 12.935 24.765 13.105 44.805 ;
      RECT 13.725 24.765 13.895 44.805 ;
      RECT 14.515 24.765 14.685 44.805 ;
      RECT 15.305 24.765 15.475 44.805 ;
      RECT 16.095 24.765 16.265 44.805 ;
      RECT 16.885 24.765 17.055 44.805 ;
      RECT 17.675 24.765 17.845 44.805 ;
      RECT 18.465 24.765 18.635 44.805 ;
      RECT 19.255 24.765 19.425 44.805 ;
      RECT 20.045 24.765 20.215 44.805 ;
      RECT 20.835 24.765 21.005 44.805 ;
      RECT 21.625 24.765 21.795 44.805 ;
      RECT 22.415 24.765 22.585 44.805 ;
      RECT 23.205 24.765 23.375 44.805 ;
      RECT 23.995 24.765 24.165 44.805 ;
      RECT 24.785 24.765 24.955 44.805 ;
      RECT 25.575 24.765 25.745 44.805 ;
      RECT 26.365 24.765 26.535 44.805 ;
      RECT 27.155 24.765 27.325 44.805 ;
      RECT 27.945 24.765 28.115 44.805 ;
      RECT 28.735 24.765 28.905 44.805 ;
      RECT 29.525 24.765 29.695 44.805 ;
      RECT 30.315 24.765 30.485 44.805 ;
      RECT 31.105 24.765 31.275 44.805 ;
      RECT 31.895 24.765 32.065 44.805 ;
      RECT 32.685 24.765 32.855 44.805 ;
      RECT 33.475 24.765 33.645 44.805 ;
      RECT 34.265 24.765 34.435 44.805 ;
      RECT 35.055 24.765 35.225 44.805 ;
      RECT 35.845 24.765 36.015 44.805 ;
      RECT 36.635 24.765 36.805 44.805 ;
      RECT 37.425 24.765 37.595 44.805 ;
      RECT 38.215 24.765 38.385 44.805 ;
      RECT 39.005 24.765 39.175 44.805 ;
      RECT 39.795 24.765 39.965 44.805 ;
      RECT 40.585 24.765 40.755 44.805 ;
      RECT 41.375 24.765 41.545 44.805 ;
      RECT 42.165 24.765 42.335 44.805 ;
      RECT 42.955 24.765 43.125 44.805 ;
      RECT 43.745 24.765 43.915 44.805 ;
      RECT 44.535 24.765 44.705 44.805 ;
      RECT 45.325 24.765 45.495 44.805 ;
      RECT 46.115 24.765 46.285 44.805 ;
      RECT 46.905 24.765 47.075 44.805 ;
      RECT 4.245 24.765 4.415 44.805 ;
      RECT 3.455 24.765 3.625 45.085 ;
      RECT 3.455 45.085 4.020 45.415 ;
      RECT 5.035 24.765 5.205 44.805 ;
      RECT 5.825 24.765 5.995 44.805 ;
      RECT 6.615 24.765 6.785 44.805 ;
      RECT 7.405 24.765 7.575 44.805 ;
      RECT 6.615 3.555 6.785 23.595 ;
      RECT 7.405 3.555 7.575 23.595 ;
      RECT 8.195 3.555 8.365 23.595 ;
      RECT 8.985 3.555 9.155 23.595 ;
      RECT 9.775 3.555 9.945 23.595 ;
      RECT 10.565 3.555 10.735 23.595 ;
      RECT 11.355 3.555 11.525 23.595 ;
      RECT 12.145 3.555 12.315 23.595 ;
      RECT 12.935 3.555 13.105 23.595 ;
      RECT 13.725 3.555 13.895 23.595 ;
      RECT 14.515 3.555 14.685 23.595 ;
      RECT 15.305 3.555 15.475 23.595 ;
      RECT 16.095 3.555 16.265 23.595 ;
      RECT 16.885 3.555 17.055 23.595 ;
      RECT 17.675 3.555 17.845 23.595 ;
      RECT 18.465 3.555 18.635 23.595 ;
      RECT 19.255 3.555 19.425 23.595 ;
      RECT 20.045 3.555 20.215 23.595 ;
      RECT 20.835 3.555 21.005 23.595 ;
      RECT 21.625 3.555 21.795 23.595 ;
      RECT 22.415 3.555 22.585 23.595 ;
      RECT 23.205 3.555 23.375 23.595 ;
      RECT 23.995 3.555 24.165 23.595 ;
      RECT 24.785 3.555 24.955 23.595 ;
      RECT 25.575 3.555 25.745 23.595 ;
      RECT 26.365 3.555 26.535 23.595 ;
      RECT 27.155 3.555 27.325 23.595 ;
      RECT 27.945 3.555 28.115 23.595 ;
      RECT 28.735 3.555 28.905 23.595 ;
      RECT 29.525 3.555 29.695 23.595 ;
      RECT 30.315 3.555 30.485 23.595 ;
      RECT 31.105 3.555 31.275 23.595 ;
      RECT 31.895 3.555 32.065 23.595 ;
      RECT 32.685 3.555 32.855 23.595 ;
      RECT 33.475 3.555 33.645 23.595 ;
      RECT 34.265 3.555 34.435 23.595 ;
      RECT 35.055 3.555 35.225 23.595 ;
      RECT 35.845 3.555 36.015 23.595 ;
      RECT 36.635 3.555 36.805 23.595 ;
      RECT 37.425 3.555 37.595 23.595 ;
      RECT 38.215 3.555 38.385 23.595 ;
      RECT 39.005 3.555 39.175 23.595 ;
      RECT 39.795 3.555 39.965 23.595 ;
      RECT 40.585 3.555 40.755 23.595 ;
      RECT 41.375 3.555 41.545 23.595 ;
      RECT 42.165 3.555 42.335 23.595 ;
      RECT 42.955 3.555 43.125 23.595 ;
      RECT 43.745 3.555 43.915 23.595 ;
      RECT 44.535 3.555 44.705 23.595 ;
      RECT 45.325 3.555 45.495 23.595 ;
      RECT 46.115 3.555 46.285 23.595 ;
      RECT 46.905 3.555 47.075 23.595 ;
      RECT 3.455 2.945 4.020 3.275 ;
      RECT 3.455 3.275 3.625 23.595 ;
      RECT 4.245 3.555 4.415 23.595 ;
      RECT 5.035 3.555 5.205 23.595 ;
      RECT 5.825 3.555 5.995 23.595 ;
      RECT 49.275 3.555 49.445 23.595 ;
      RECT 50.065 3.555 50.235 23.595 ;
      RECT 50.855 3.555 51.025 23.595 ;
      RECT 51.645 3.555 51.815 23.595 ;
      RECT 52.435 3.555 52.605 23.595 ;
      RECT 53.225 3.555 53.395 23.595 ;
      RECT 54.015 3.555 54.185 23.595 ;
      RECT 54.805 3.555 54.975 23.595 ;
      RECT 55.595 3.555 55.765 23.595 ;
      RECT 56.385 3.555 56.555 23.595 ;
      RECT 57.175 3.555 57.345 23.595 ;
      RECT 57.965 3.555 58.135 23.595 ;
      RECT 58.755 3.555 58.925 23.595 ;
      RECT 59.545 3.555 59.715 23.595 ;
      RECT 60.335 3.555 60.505 23.595 ;
      RECT 61.125 3.555 61.295 23.595 ;
      RECT 61.915 3.555 62.085 23.595 ;
      RECT 62.705 3.555 62.875 23.595 ;
      RECT 63.495 3.555 63.665 23.595 ;
      RECT 64.285 3.555 64.455 23.595 ;
      RECT 65.075 3.555 65.245 23.595 ;
      RECT 65.865 3.555 66.035 23.595 ;
      RECT 66.655 3.555 66.825 23.595 ;
      RECT 67.445 3.555 67.615 23.595 ;
      RECT 68.235 3.555 68.405 23.595 ;
      RECT 69.025 3.555 69.195 23.595 ;
      RECT 69.815 3.555 69.985 23.595 ;
      RECT 70.605 3.555 70.775 23.595 ;
      RECT 71.395 3.555 71.565 23.595 ;
      RECT 72.185 3.555 72.355 23.595 ;
      RECT 72.975 3.555 73.145 23.595 ;
      RECT 73.765 3.555 73.935 23.595 ;
      RECT 74.555 3.555 74.725 23.595 ;
      RECT 75.345 3.555 75.515 23.595 ;
      RECT 76.135 3.555 76.305 23.595 ;
      RECT 76.925 3.555 77.095 23.595 ;
      RECT 77.715 3.555 77.885 23.595 ;
      RECT 78.505 3.555 78.675 23.595 ;
      RECT 79.295 3.555 79.465 23.595 ;
      RECT 80.085 3.555 80.255 23.595 ;
      RECT 80.875 3.555 81.045 23.595 ;
      RECT 81.665 3.555 81.835 23.595 ;
      RECT 82.455 3.555 82.625 23.595 ;
      RECT 83.245 3.555 83.415 23.595 ;
      RECT 84.035 3.555 84.205 23.595 ;
      RECT 84.825 3.555 84.995 23.595 ;
      RECT 85.615 3.555 85.785 23.595 ;
      RECT 86.405 3.555 86.575 23.595 ;
      RECT 87.195 3.555 87.365 23.595 ;
      RECT 87.985 3.555 88.155 23.595 ;
      RECT 88.775 3.555 88.945 23.595 ;
      RECT 89.565 3.555 89.735 23.595 ;
      RECT 90.355 3.555 90.525 23.595 ;
      RECT 91.145 3.555 91.315 23.595 ;
      RECT 91.540 2.945 92.105 3.275 ;
      RECT 91.935 3.275 92.105 23.595 ;
      RECT 47.695 3.555 47.865 23.595 ;
      RECT 48.485 3.555 48.655 23.595 ;
    LAYER met1 ;
      RECT 3.285 3.575 3.795 44.785 ;
      RECT 4.075 3.575 4.585 44.785 ;
      RECT 4.865 3.575 5.375 44.785 ;
      RECT 5.655 3.575 6.165 44.785 ;
      RECT 6.445 3.575 6.955 44.785 ;
      RECT 7.235 3.575 7.745 44.785 ;
      RECT 8.025 3.575 8.535 44.785 ;
      RECT 8.815 3.575 9.325 44.785 ;
      RECT 9.605 3.575 10.115 44.785 ;
      RECT 10.395 3.575 10.905 44.785 ;
      RECT 11.185 3.575 11.695 44.785 ;
      RECT 11.975 3.575 12.485 44.785 ;
      RECT 12.765 3.575 13.275 44.785 ;
      RECT 13.555 3.575 14.065 44.785 ;
      RECT 14.345 3.575 14.855 44.785 ;
      RECT 15.135 3.575 15.645 44.785 ;
      RECT 15.925 3.575 16.435 44.785 ;
      RECT 16.715 3.575 17.225 44.785 ;
      RECT 17.505 3.575 18.015 44.785 ;
      RECT 18.295 3.575 18.805 44.785 ;
      RECT 19.085 3.575 19.595 44.785 ;
      RECT 19.875 3.575 20.385 44.785 ;
      RECT 20.665 3.575 21.175 44.785 ;
      RECT 21.455 3.575 21.965 44.785 ;
      RECT 22.245 3.575 22.755 44.785 ;
      RECT 23.035 3.575 23.545 44.785 ;
      RECT 23.825 3.575 24.335 44.785 ;
      RECT 24.615 3.575 25.125 44.785 ;
      RECT 25.405 3.575 25.915 44.785 ;
      RECT 26.195 3.575 26.705 44.785 ;
      RECT 26.985 3.575 27.495 44.785 ;
      RECT 27.775 3.575 28.285 44.785 ;
      RECT 28.565 3.575 29.075 44.785 ;
      RECT 29.355 3.575 29.865 44.785 ;
      RECT 30.145 3.575 30.655 44.785 ;
      RECT 30.935 3.575 31.445 44.785 ;
      RECT 31.725 3.575 32.235 44.785 ;
      RECT 32.515 3.575 33.025 44.785 ;
      RECT 33.305 3.575 33.815 44.785 ;
      RECT 34.095 3.575 34.605 44.785 ;
      RECT 34.885 3.575 35.395 44.785 ;
      RECT 35.675 3.575 36.185 44.785 ;
      RECT 36.465 3.575 36.975 44.785 ;
      RECT 37.255 3.575 37.765 44.785 ;
      RECT 38.045 3.575 38.555 44.785 ;
      RECT 38.835 3.575 39.345 44.785 ;
      RECT 39.625 3.575 40.135 44.785 ;
      RECT 40.415 3.575 40.925 44.785 ;
      RECT 41.205 3.575 41.715 44.785 ;
      RECT 41.995 3.575 42.505 44.785 ;
      RECT 42.785 3.575 43.295 44.785 ;
      RECT 43.575 3.575 44.085 44.785 ;
      RECT 44.365 3.575 44.875 44.785 ;
      RECT 45.155 3.575 45.665 44.785 ;
      RECT 45.945 3.575 46.455 44.785 ;
      RECT 46.735 3.575 47.245 44.785 ;
      RECT 47.525 3.575 48.035 44.785 ;
      RECT 48.315 3.575 48.825 44.785 ;
      RECT 49.105 3.575 49.615 44.785 ;
      RECT 49.895 3.575 50.405 44.785 ;
      RECT 50.685 3.575 51.195 44.785 ;
      RECT 51.475 3.575 51.985 44.785 ;
      RECT 52.265 3.575 52.775 44.785 ;
      RECT 53.055 3.575 53.565 44.785 ;
      RECT 53.845 3.575 54.355 44.785 ;
      RECT 54.635 3.575 55.145 44.785 ;
      RECT 55.425 3.575 55.935 44.785 ;
      RECT 56.215 3.575 56.725 44.785 ;
      RECT 57.005 3.575 57.515 44.785 ;
      RECT 57.795 3.575 58.305 44.785 ;
      RECT 58.585 3.575 59.095 44.785 ;
      RECT 59.375 3.575 59.885 44.785 ;
      RECT 60.165 3.575 60.675 44.785 ;
      RECT 60.955 3.575 61.465 44.785 ;
      RECT 61.745 3.575 62.255 44.785 ;
      RECT 62.535 3.575 63.045 44.785 ;
      RECT 63.325 3.575 63.835 44.785 ;
      RECT 64.115 3.575 64.625 44.785 ;
      RECT 64.905 3.575 65.415 44.785 ;
      RECT 65.695 3.575 66.205 44.785 ;
      RECT 66.485 3.575 66.995 44.785 ;
      RECT 67.275 3.575 67.785 44.785 ;
      RECT 68.065 3.575 68.575 44.785 ;
      RECT 68.855 3.575 69.365 44.785 ;
      RECT 69.645 3.575 70.155 44.785 ;
      RECT 70.435 3.575 70.945 44.785 ;
      RECT 71.225 3.575 71.735 44.785 ;
      RECT 72.015 3.575 72.525 44.785 ;
      RECT 72.805 3.575 73.315 44.785 ;
      RECT 73.595 3.575 74.105 44.785 ;
      RECT 74.385 3.575 74.895 44.785 ;
      RECT 75.175 3.575 75.685 44.785 ;
      RECT 75.965 3.575 76.475 44.785 ;
      RECT 76.755 3.575 77.265 44.785 ;
      RECT 77.545 3.575 78.055 44.785 ;
      RECT 78.335 3.575 78.845 44.785 ;
      RECT 79.125 3.575 79.635 44.785 ;
      RECT 79.915 3.575 80.425 44.785 ;
      RECT 80.705 3.575 81.215 44.785 ;
      RECT 81.495 3.575 82.005 44.785 ;
      RECT 82.285 3.575 82.795 44.785 ;
      RECT 83.075 3.575 83.585 44.785 ;
      RECT 83.865 3.575 84.375 44.785 ;
      RECT 84.655 3.575 85.165 44.785 ;
      RECT 85.445 3.575 85.955 44.785 ;
      RECT 86.235 3.575 86.745 44.785 ;
      RECT 87.025 3.575 87.535 44.785 ;
      RECT 87.815 3.575 88.325 44.785 ;
      RECT 88.605 3.575 89.115 44.785 ;
      RECT 89.395 3.575 89.905 44.785 ;
      RECT 90.185 3.575 90.695 44.785 ;
      RECT 90.975 3.575 91.485 44.785 ;
      RECT 91.765 3.575 92.275 44.785 ;
      RECT 2.375 2.375 91.090 3.275 ;
      RECT 2.375 3.275 2.885 45.085 ;
      RECT 2.375 45.085 91.090 45.985 ;
    LAYER met2 ;
      RECT 3.285 3.575 3.795 44.785 ;
      RECT 4.075 3.575 4.585 44.785 ;
      RECT 4.865 3.575 5.375 44.785 ;
      RECT 5.655 3.575 6.165 44.785 ;
      RECT 6.445 3.575 6.955 44.785 ;
      RECT 7.235 3.575 7.745 44.785 ;
      RECT 8.025 3.575 8.535 44.785 ;
      RECT 8.815 3.575 9.325 44.785 ;
      RECT 9.605 3.575 10.115 44.785 ;
      RECT 10.395 3.575 10.905 44.785 ;
      RECT 11.185 3.575 11.695 44.785 ;
      RECT 11.975 3.575 12.485 44.785 ;
      RECT 12.765 3.575 13.275 44.785 ;
      RECT 13.555 3.575 14.065 44.785 ;
      RECT 14.345 3.575 14.855 44.785 ;
      RECT 15.135 3.575 15.645 44.785 ;
      RECT 15.925 3.575 16.435 44.785 ;
      RECT 16.715 3.575 17.225 44.785 ;
      RECT 17.505 3.575 18.015 44.785 ;
      RECT 18.295 3.575 18.805 44.785 ;
      RECT 19.085 3.575 19.595 44.785 ;
      RECT 19.875 3.575 20.385 44.785 ;
      RECT 20.665 3.575 21.175 44.785 ;
      RECT 21.455 3.575 21.965 44.785 ;
      RECT 22.245 3.575 22.755 44.785 ;
      RECT 23.035 3.575 23.545 44.785 ;
      RECT 23.825 3.575 24.335 44.785 ;
      RECT 24.615 3.575 25.125 44.785 ;
      RECT 25.405 3.575 25.915 44.785 ;
      RECT 26.195 3.575 26.705 44.785 ;
      RECT 26.985 3.575 27.495 44.785 ;
      RECT 27.775 3.575 28.285 44.785 ;
      RECT 28.565 3.575 29.075 44.785 ;
      RECT 29.355 3.575 29.865 44.785 ;
      RECT 30.145 3.575 30.655 44.785 ;
      RECT 30.935 3.575 31.445 44.785 ;
      RECT 31.725 3.575 32.235 44.785 ;
      RECT 32.515 3.575 33.025 44.785 ;
      RECT 33.305 3.575 33.815 44.785 ;
      RECT 34.095 3.575 34.605 44.785 ;
      RECT 34.885 3.575 35.395 44.785 ;
      RECT 35.675 3.575 36.185 44.785 ;
      RECT 36.465 3.575 36.975 44.785 ;
      RECT 37.255 3.575 37.765 44.785 ;
      RECT 38.045 3.575 38.555 44.785 ;
      RECT 38.835 3.575 39.345 44.785 ;
      RECT 39.625 3.575 40.135 44.785 ;
      RECT 40.415 3.575 40.925 44.785 ;
      RECT 41.205 3.575 41.715 44.785 ;
      RECT 41.995 3.575 42.505 44.785 ;
      RECT 42.785 3.575 43.295 44.785 ;
      RECT 43.575 3.575 44.085 44.785 ;
      RECT 44.365 3.575 44.875 44.785 ;
      RECT 45.155 3.575 45.665 44.785 ;
      RECT 45.945 3.575 46.455 44.785 ;
      RECT 46.735 3.575 47.245 44.785 ;
      RECT 47.525 3.575 48.035 44.785 ;
      RECT 48.315 3.575 48.825 44.785 ;
      RECT 49.105 3.575 49.615 44.785 ;
      RECT 49.895 3.575 50.405 44.785 ;
      RECT 50.685 3.575 51.195 44.785 ;
      RECT 51.475 3.575 51.985 44.785 ;
      RECT 52.265 3.575 52.775 44.785 ;
      RECT 53.055 3.575 53.565 44.785 ;
      RECT 53.845 3.575 54.355 44.785 ;
      RECT 54.635 3.575 55.145 44.785 ;
      RECT 55.425 3.575 55.935 44.785 ;
      RECT 56.215 3.575 56.725 44.785 ;
      RECT 57.005 3.575 57.515 44.785 ;
      RECT 57.795 3.575 58.305 44.785 ;
      RECT 58.585 3.575 59.095 44.785 ;
      RECT 59.375 3.575 59.885 44.785 ;
      RECT 60.165 3.575 60.675 44.785 ;
      RECT 60.955 3.575 61.465 44.785 ;
      RECT 61.745 3.575 62.255 44.785 ;
      RECT 62.535 3.575 63.045 44.785 ;
      RECT 63.325 3.575 63.835 44.785 ;
      RECT 64.115 3.575 64.625 44.785 ;
      RECT 64.905 3.575 65.415 44.785 ;
      RECT 65.695 3.575 66.205 44.785 ;
      RECT 66.485 3.575 66.995 44.785 ;
      RECT 67.275 3.575 67.785 44.785 ;
      RECT 68.065 3.575 68.575 44.785 ;
      RECT 68.855 3.575 69.365 44.785 ;
      RECT 69.645 3.575 70.155 44.785 ;
      RECT 70.435 3.575 70.945 44.785 ;
      RECT 71.225 3.575 71.735 44.785 ;
      RECT 72.015 3.575 72.525 44.785 ;
      RECT 72.805 3.575 73.315 44.785 ;
      RECT 73.595 3.575 74.105 44.785 ;
      RECT 74.385 3.575 74.895 44.785 ;
      RECT 75.175 3.575 75.685 44.785 ;
      RECT 75.965 3.575 76.475 44.785 ;
      RECT 76.755 3.575 77.265 44.785 ;
      RECT 77.545 3.575 78.055 44.785 ;
      RECT 78.335 3.575 78.845 44.785 ;
      RECT 79.125 3.575 79.635 44.785 ;
      RECT 79.915 3.575 80.425 44.785 ;
      RECT 80.705 3.575 81.215 44.785 ;
      RECT 81.495 3.575 82.005 44.785 ;
      RECT 82.285 3.575 82.795 44.785 ;
      RECT 83.075 3.575 83.585 44.785 ;
      RECT 83.865 3.575 84.375 44.785 ;
      RECT 84.655 3.575 85.165 44.785 ;
      RECT 85.445 3.575 85.955 44.785 ;
      RECT 86.235 3.575 86.745 44.785 ;
      RECT 87.025 3.575 87.535 44.785 ;
      RECT 87.815 3.575 88.325 44.785 ;
      RECT 88.605 3.575 89.115 44.785 ;
      RECT 89.395 3.575 89.905 44.785 ;
      RECT 90.185 3.575 90.695 44.785 ;
      RECT 90.975 3.575 91.485 44.785 ;
      RECT 91.765 3.575 92.275 44.785 ;
      RECT 2.375 2.375 91.090 3.275 ;
      RECT 2.375 3.275 2.885 45.085 ;
      RECT 2.375 45.085 91.090 45.985 ;
    LAYER met3 ;
      RECT 3.285 3.675 92.275 22.425 ;
      RECT 3.285 22.925 92.275 26.675 ;
      RECT 3.285 27.175 92.275 42.175 ;
      RECT 2.375 3.275 2.885 45.085 ;
      RECT 2.375 45.085 91.090 45.985 ;
    LAYER met4 ;
      RECT 47.280 42.175 48.280 48.360 ;
  END
END out_pmos

END LIBRARY
