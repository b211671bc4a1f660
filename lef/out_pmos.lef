# out_pmos, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO out_pmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN out_pmos 0 0 ;
  SIZE 112.945 BY 106.150 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 3.285 56.825 110.555 71.825 ;
      LAYER met4 ;
        RECT 56.420 105.150 57.420 106.150 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 3.285 52.575 110.555 56.325 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.375 2.375 107.950 3.275 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 3.285 33.325 110.555 52.075 ;
      LAYER met1 ;
        RECT 1.365 1.365 111.580 1.775 ;
      LAYER met1 ;
        RECT 1.365 103.375 111.580 103.785 ;
      LAYER met1 ;
        RECT 1.365 1.775 1.775 103.375 ;
      LAYER met1 ;
        RECT 111.170 1.775 111.580 103.375 ;
    END
  END S
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 112.820 0.535 ;
      LAYER met1 ;
        RECT 0.125 104.615 112.820 105.025 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 104.615 ;
      LAYER met1 ;
        RECT 112.410 0.535 112.820 104.615 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 6.060 2.945 107.780 3.275 ;
      RECT 3.455 2.945 4.730 3.275 ;
      RECT 3.455 3.275 4.335 101.530 ;
      RECT 4.955 3.620 5.835 101.530 ;
      RECT 7.245 3.620 8.125 101.530 ;
      RECT 9.535 3.620 10.415 101.530 ;
      RECT 11.825 3.620 12.705 101.530 ;
      RECT 14.115 3.620 14.995 101.530 ;
      RECT 16.405 3.620 17.285 101.530 ;
      RECT 18.695 3.620 19.575 101.530 ;
      RECT 20.985 3.620 21.865 101.530 ;
      RECT 23.275 3.620 24.155 101.530 ;
      RECT 25.565 3.620 26.445 101.530 ;
      RECT 27.855 3.620 28.735 101.530 ;
      RECT 30.145 3.620 31.025 101.530 ;
      RECT 32.435 3.620 33.315 101.530 ;
      RECT 34.725 3.620 35.605 101.530 ;
      RECT 37.015 3.620 37.895 101.530 ;
      RECT 39.305 3.620 40.185 101.530 ;
      RECT 41.595 3.620 42.475 101.530 ;
      RECT 43.885 3.620 44.765 101.530 ;
      RECT 46.175 3.620 47.055 101.530 ;
      RECT 48.465 3.620 49.345 101.530 ;
      RECT 50.755 3.620 51.635 101.530 ;
      RECT 53.045 3.620 53.925 101.530 ;
      RECT 55.335 3.620 56.215 101.530 ;
      RECT 57.625 3.620 58.505 101.530 ;
      RECT 59.915 3.620 60.795 101.530 ;
      RECT 62.205 3.620 63.085 101.530 ;
      RECT 64.495 3.620 65.375 101.530 ;
      RECT 66.785 3.620 67.665 101.530 ;
      RECT 69.075 3.620 69.955 101.530 ;
      RECT 71.365 3.620 72.245 101.530 ;
      RECT 73.655 3.620 74.535 101.530 ;
      RECT 75.945 3.620 76.825 101.530 ;
      RECT 78.235 3.620 79.115 101.530 ;
      RECT 80.525 3.620 81.405 101.530 ;
      RECT 82.815 3.620 83.695 101.530 ;
      RECT 85.105 3.620 85.985 101.530 ;
      RECT 87.395 3.620 88.275 101.530 ;
      RECT 89.685 3.620 90.565 101.530 ;
      RECT 91.975 3.620 92.855 101.530 ;
      RECT 94.265 3.620 95.145 101.530 ;
      RECT 96.555 3.620 97.435 101.530 ;
      RECT 98.845 3.620 99.725 101.530 ;
      RECT 101.135 3.620 102.015 101.530 ;
      RECT 103.425 3.620 104.305 101.530 ;
      RECT 105.715 3.620 106.595 101.530 ;
      RECT 108.005 3.620 108.885 101.530 ;
      RECT 109.110 2.945 110.385 3.275 ;
      RECT 109.505 3.275 110.385 101.530 ;
      RECT 6.455 3.555 6.625 101.595 ;
      RECT 8.745 3.555 8.915 101.595 ;
      RECT 11.035 3.555 11.205 101.595 ;
      RECT 13.325 3.555 13.495 101.595 ;
      RECT 15.615 3.555 15.785 101.595 ;
      RECT 17.905 3.555 18.075 101.595 ;
      RECT 20.195 3.555 20.365 101.595 ;
      RECT 22.485 3.555 22.655 101.595 ;
      RECT 24.775 3.555 24.945 101.595 ;
      RECT 27.065 3.555 27.235 101.595 ;
      RECT 29.355 3.555 29.525 101.595 ;
      RECT 31.645 3.555 31.815 101.595 ;
      RECT 33.935 3.555 34.105 101.595 ;
      RECT 36.225 3.555 36.395 101.595 ;
      RECT 38.515 3.555 38.685 101.595 ;
      RECT 40.805 3.555 40.975 101.595 ;
      RECT 43.095 3.555 43.265 101.595 ;
      RECT 45.385 3.555 45.555 101.595 ;
      RECT 47.675 3.555 47.845 101.595 ;
      RECT 49.965 3.555 50.135 101.595 ;
      RECT 52.255 3.555 52.425 101.595 ;
      RECT 54.545 3.555 54.715 101.595 ;
      RECT 56.835 3.555 57.005 101.595 ;
      RECT 59.125 3.555 59.295 101.595 ;
      RECT 61.415 3.555 61.585 101.595 ;
      RECT 63.705 3.555 63.875 101.595 ;
      RECT 65.995 3.555 66.165 101.595 ;
      RECT 68.285 3.555 68.455 101.595 ;
      RECT 70.575 3.555 70.745 101.595 ;
      RECT 72.865 3.555 73.035 101.595 ;
      RECT 75.155 3.555 75.325 101.595 ;
      RECT 77.445 3.555 77.615 101.595 ;
      RECT 79.735 3.555 79.905 101.595 ;
      RECT 82.025 3.555 82.195 101.595 ;
      RECT 84.315 3.555 84.485 101.595 ;
      RECT 86.605 3.555 86.775 101.595 ;
      RECT 88.895 3.555 89.065 101.595 ;
      RECT 91.185 3.555 91.355 101.595 ;
      RECT 93.475 3.555 93.645 101.595 ;
      RECT 95.765 3.555 95.935 101.595 ;
      RECT 98.055 3.555 98.225 101.595 ;
      RECT 100.345 3.555 100.515 101.595 ;
      RECT 102.635 3.555 102.805 101.595 ;
      RECT 104.925 3.555 105.095 101.595 ;
      RECT 107.215 3.555 107.385 101.595 ;
      RECT 6.060 101.875 107.780 102.205 ;
      RECT 1.365 1.365 111.580 1.775 ;
      RECT 1.365 1.775 1.775 103.375 ;
      RECT 111.170 1.775 111.580 103.375 ;
      RECT 1.365 103.375 111.580 103.785 ;
      RECT 0.125 0.125 112.820 0.535 ;
      RECT 0.125 0.535 0.535 104.615 ;
      RECT 112.410 0.535 112.820 104.615 ;
      RECT 0.125 104.615 112.820 105.025 ;
    LAYER met1 ;
      RECT 3.285 3.575 4.505 101.575 ;
      RECT 4.785 3.575 6.005 101.575 ;
      RECT 6.285 3.575 6.795 101.575 ;
      RECT 7.075 3.575 8.295 101.575 ;
      RECT 8.575 3.575 9.085 101.575 ;
      RECT 9.365 3.575 10.585 101.575 ;
      RECT 10.865 3.575 11.375 101.575 ;
      RECT 11.655 3.575 12.875 101.575 ;
      RECT 13.155 3.575 13.665 101.575 ;
      RECT 13.945 3.575 15.165 101.575 ;
      RECT 15.445 3.575 15.955 101.575 ;
      RECT 16.235 3.575 17.455 101.575 ;
      RECT 17.735 3.575 18.245 101.575 ;
      RECT 18.525 3.575 19.745 101.575 ;
      RECT 20.025 3.575 20.535 101.575 ;
      RECT 20.815 3.575 22.035 101.575 ;
      RECT 22.315 3.575 22.825 101.575 ;
      RECT 23.105 3.575 24.325 101.575 ;
      RECT 24.605 3.575 25.115 101.575 ;
      RECT 25.395 3.575 26.615 101.575 ;
      RECT 26.895 3.575 27.405 101.575 ;
      RECT 27.685 3.575 28.905 101.575 ;
      RECT 29.185 3.575 29.695 101.575 ;
      RECT 29.975 3.575 31.195 101.575 ;
      RECT 31.475 3.575 31.985 101.575 ;
      RECT 32.265 3.575 33.485 101.575 ;
      RECT 33.765 3.575 34.275 101.575 ;
      RECT 34.555 3.575 35.775 101.575 ;
      RECT 36.055 3.575 36.565 101.575 ;
      RECT 36.845 3.575 38.065 101.575 ;
      RECT 38.345 3.575 38.855 101.575 ;
      RECT 39.135 3.575 40.355 101.575 ;
      RECT 40.635 3.575 41.145 101.575 ;
      RECT 41.425 3.575 42.645 101.575 ;
      RECT 42.925 3.575 43.435 101.575 ;
      RECT 43.715 3.575 44.935 101.575 ;
      RECT 45.215 3.575 45.725 101.575 ;
      RECT 46.005 3.575 47.225 101.575 ;
      RECT 47.505 3.575 48.015 101.575 ;
      RECT 48.295 3.575 49.515 101.575 ;
      RECT 49.795 3.575 50.305 101.575 ;
      RECT 50.585 3.575 51.805 101.575 ;
      RECT 52.085 3.575 52.595 101.575 ;
      RECT 52.875 3.575 54.095 101.575 ;
      RECT 54.375 3.575 54.885 101.575 ;
      RECT 55.165 3.575 56.385 101.575 ;
      RECT 56.665 3.575 57.175 101.575 ;
      RECT 57.455 3.575 58.675 101.575 ;
      RECT 58.955 3.575 59.465 101.575 ;
      RECT 59.745 3.575 60.965 101.575 ;
      RECT 61.245 3.575 61.755 101.575 ;
      RECT 62.035 3.575 63.255 101.575 ;
      RECT 63.535 3.575 64.045 101.575 ;
      RECT 64.325 3.575 65.545 101.575 ;
      RECT 65.825 3.575 66.335 101.575 ;
      RECT 66.615 3.575 67.835 101.575 ;
      RECT 68.115 3.575 68.625 101.575 ;
      RECT 68.905 3.575 70.125 101.575 ;
      RECT 70.405 3.575 70.915 101.575 ;
      RECT 71.195 3.575 72.415 101.575 ;
      RECT 72.695 3.575 73.205 101.575 ;
      RECT 73.485 3.575 74.705 101.575 ;
      RECT 74.985 3.575 75.495 101.575 ;
      RECT 75.775 3.575 76.995 101.575 ;
      RECT 77.275 3.575 77.785 101.575 ;
      RECT 78.065 3.575 79.285 101.575 ;
      RECT 79.565 3.575 80.075 101.575 ;
      RECT 80.355 3.575 81.575 101.575 ;
      RECT 81.855 3.575 82.365 101.575 ;
      RECT 82.645 3.575 83.865 101.575 ;
      RECT 84.145 3.575 84.655 101.575 ;
      RECT 84.935 3.575 86.155 101.575 ;
      RECT 86.435 3.575 86.945 101.575 ;
      RECT 87.225 3.575 88.445 101.575 ;
      RECT 88.725 3.575 89.235 101.575 ;
      RECT 89.515 3.575 90.735 101.575 ;
      RECT 91.015 3.575 91.525 101.575 ;
      RECT 91.805 3.575 93.025 101.575 ;
      RECT 93.305 3.575 93.815 101.575 ;
      RECT 94.095 3.575 95.315 101.575 ;
      RECT 95.595 3.575 96.105 101.575 ;
      RECT 96.385 3.575 97.605 101.575 ;
      RECT 97.885 3.575 98.395 101.575 ;
      RECT 98.675 3.575 99.895 101.575 ;
      RECT 100.175 3.575 100.685 101.575 ;
      RECT 100.965 3.575 102.185 101.575 ;
      RECT 102.465 3.575 102.975 101.575 ;
      RECT 103.255 3.575 104.475 101.575 ;
      RECT 104.755 3.575 105.265 101.575 ;
      RECT 105.545 3.575 106.765 101.575 ;
      RECT 107.045 3.575 107.555 101.575 ;
      RECT 107.835 3.575 109.055 101.575 ;
      RECT 109.335 3.575 110.555 101.575 ;
      RECT 2.375 2.375 107.950 3.275 ;
      RECT 2.375 3.275 2.885 101.875 ;
      RECT 2.375 101.875 107.950 102.775 ;
    LAYER met2 ;
      RECT 3.285 3.575 4.505 101.575 ;
      RECT 4.785 3.575 6.005 101.575 ;
      RECT 6.285 3.575 6.795 101.575 ;
      RECT 7.075 3.575 8.295 101.575 ;
      RECT 8.575 3.575 9.085 101.575 ;
      RECT 9.365 3.575 10.585 101.575 ;
      RECT 10.865 3.575 11.375 101.575 ;
      RECT 11.655 3.575 12.875 101.575 ;
      RECT 13.155 3.575 13.665 101.575 ;
      RECT 13.945 3.575 15.165 101.575 ;
      RECT 15.445 3.575 15.955 101.575 ;
      RECT 16.235 3.575 17.455 101.575 ;
      RECT 17.735 3.575 18.245 101.575 ;
      RECT 18.525 3.575 19.745 101.575 ;
      RECT 20.025 3.575 20.535 101.575 ;
      RECT 20.815 3.575 22.035 101.575 ;
      RECT 22.315 3.575 22.825 101.575 ;
      RECT 23.105 3.575 24.325 101.575 ;
      RECT 24.605 3.575 25.115 101.575 ;
      RECT 25.395 3.575 26.615 101.575 ;
      RECT 26.895 3.575 27.405 101.575 ;
      RECT 27.685 3.575 28.905 101.575 ;
      RECT 29.185 3.575 29.695 101.575 ;
      RECT 29.975 3.575 31.195 101.575 ;
      RECT 31.475 3.575 31.985 101.575 ;
      RECT 32.265 3.575 33.485 101.575 ;
      RECT 33.765 3.575 34.275 101.575 ;
      RECT 34.555 3.575 35.775 101.575 ;
      RECT 36.055 3.575 36.565 101.575 ;
      RECT 36.845 3.575 38.065 101.575 ;
      RECT 38.345 3.575 38.855 101.575 ;
      RECT 39.135 3.575 40.355 101.575 ;
      RECT 40.635 3.575 41.145 101.575 ;
      RECT 41.425 3.575 42.645 101.575 ;
      RECT 42.925 3.575 43.435 101.575 ;
      RECT 43.715 3.575 44.935 101.575 ;
      RECT 45.215 3.575 45.725 101.575 ;
      RECT 46.005 3.575 47.225 101.575 ;
      RECT 47.505 3.575 48.015 101.575 ;
      RECT 48.295 3.575 49.515 101.575 ;
      RECT 49.795 3.575 50.305 101.575 ;
      RECT 50.585 3.575 51.805 101.575 ;
      RECT 52.085 3.575 52.595 101.575 ;
      RECT 52.875 3.575 54.095 101.575 ;
      RECT 54.375 3.575 54.885 101.575 ;
      RECT 55.165 3.575 56.385 101.575 ;
      RECT 56.665 3.575 57.175 101.575 ;
      RECT 57.455 3.575 58.675 101.575 ;
      RECT 58.955 3.575 59.465 101.575 ;
      RECT 59.745 3.575 60.965 101.575 ;
      RECT 61.245 3.575 61.755 101.575 ;
      RECT 62.035 3.575 63.255 101.575 ;
      RECT 63.535 3.575 64.045 101.575 ;
      RECT 64.325 3.575 65.545 101.575 ;
      RECT 65.825 3.575 66.335 101.575 ;
      RECT 66.615 3.575 67.835 101.575 ;
      RECT 68.115 3.575 68.625 101.575 ;
      RECT 68.905 3.575 70.125 101.575 ;
      RECT 70.405 3.575 70.915 101.575 ;
      RECT 71.195 3.575 72.415 101.575 ;
      RECT 72.695 3.575 73.205 101.575 ;
      RECT 73.485 3.575 74.705 101.575 ;
      RECT 74.985 3.575 75.495 101.575 ;
      RECT 75.775 3.575 76.995 101.575 ;
      RECT 77.275 3.575 77.785 101.575 ;
      RECT 78.065 3.575 79.285 101.575 ;
      RECT 79.565 3.575 80.075 101.575 ;
      RECT 80.355 3.575 81.575 101.575 ;
      RECT 81.855 3.575 82.365 101.575 ;
      RECT 82.645 3.575 83.865 101.575 ;
      RECT 84.145 3.575 84.655 101.575 ;
      RECT 84.935 3.575 86.155 101.575 ;
      RECT 86.435 3.575 86.945 101.575 ;
      RECT 87.225 3.575 88.445 101.575 ;
      RECT 88.725 3.575 89.235 101.575 ;
      RECT 89.515 3.575 90.735 101.575 ;
      RECT 91.015 3.575 91.525 101.575 ;
      RECT 91.805 3.575 93.025 101.575 ;
      RECT 93.305 3.575 93.815 101.575 ;
      RECT 94.095 3.575 95.315 101.575 ;
      RECT 95.595 3.575 96.105 101.575 ;
      RECT 96.385 3.575 97.605 101.575 ;
      RECT 97.885 3.575 98.395 101.575 ;
      RECT 98.675 3.575 99.895 101.575 ;
      RECT 100.175 3.575 100.685 101.575 ;
      RECT 100.965 3.575 102.185 101.575 ;
      RECT 102.465 3.575 102.975 101.575 ;
      RECT 103.255 3.575 104.475 101.575 ;
      RECT 104.755 3.575 105.265 101.575 ;
      RECT 105.545 3.575 106.765 101.575 ;
      RECT 107.045 3.575 107.555 101.575 ;
      RECT 107.835 3.575 109.055 101.575 ;
      RECT 109.335 3.575 110.555 101.575 ;
      RECT 2.375 2.375 107.950 3.275 ;
      RECT 2.375 3.275 2.885 101.875 ;
      RECT 2.375 101.875 107.950 102.775 ;
    LAYER met3 ;
      RECT 3.285 33.325 110.555 52.075 ;
      RECT 3.285 52.575 110.555 56.325 ;
      RECT 3.285 56.825 110.555 71.825 ;
      RECT 2.375 3.275 2.885 101.875 ;
      RECT 2.375 101.875 107.950 102.775 ;
    LAYER met4 ;
      RECT 56.420 71.825 57.420 105.150 ;
  END
END out_pmos

END LIBRARY
