# nmos_pair_placed, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_pair_placed
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_pair_placed 0 0 ;
  SIZE 12.600 BY 6.070 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 3.935 4.090 4.935 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 8.510 3.935 11.390 4.935 ;
    END
  END D2
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.395 1.135 2.905 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.210 2.435 4.090 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 4.765 0.535 5.175 5.535 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.565 1.705 2.735 2.035 ;
      RECT 9.865 1.705 10.035 2.035 ;
      RECT 1.380 1.705 1.945 2.035 ;
      RECT 1.380 2.035 1.550 2.775 ;
      RECT 2.170 2.315 2.340 2.775 ;
      RECT 2.960 2.315 3.130 2.775 ;
      RECT 3.355 1.705 3.920 2.035 ;
      RECT 3.750 2.035 3.920 2.775 ;
      RECT 8.680 1.705 9.245 2.035 ;
      RECT 8.680 2.035 8.850 2.775 ;
      RECT 9.470 2.315 9.640 2.775 ;
      RECT 10.260 2.315 10.430 2.775 ;
      RECT 10.655 1.705 11.220 2.035 ;
      RECT 11.050 2.035 11.220 2.775 ;
      RECT 0.125 0.125 5.175 0.535 ;
      RECT 0.125 0.535 0.535 3.155 ;
      RECT 4.765 0.535 5.175 3.155 ;
      RECT 0.125 3.155 5.175 3.565 ;
      RECT 0.125 3.565 0.535 5.535 ;
      RECT 4.765 3.565 5.175 5.535 ;
      RECT 0.125 5.535 5.175 5.945 ;
      RECT 7.425 0.125 12.475 0.535 ;
      RECT 7.425 0.535 7.835 3.155 ;
      RECT 12.065 0.535 12.475 3.155 ;
      RECT 7.425 3.155 12.475 3.565 ;
      RECT 7.425 3.565 7.835 5.535 ;
      RECT 12.065 3.565 12.475 5.535 ;
      RECT 7.425 5.535 12.475 5.945 ;
    LAYER met1 ;
      RECT 2.395 1.135 2.905 2.035 ;
      RECT 9.695 1.135 10.205 2.035 ;
      RECT 1.210 2.335 1.720 3.435 ;
      RECT 2.790 2.335 3.300 3.435 ;
      RECT 3.580 2.335 4.090 3.435 ;
      RECT 8.510 2.335 9.020 3.435 ;
      RECT 9.300 2.335 9.810 3.435 ;
      RECT 10.880 2.335 11.390 3.435 ;
      RECT 2.000 2.335 2.510 4.935 ;
      RECT 10.090 2.335 10.600 4.935 ;
      RECT 0.125 0.125 5.175 0.535 ;
      RECT 0.125 0.535 0.535 5.535 ;
      RECT 0.125 5.535 5.175 5.945 ;
      RECT 7.425 0.125 12.475 0.535 ;
      RECT 7.425 0.535 7.835 2.830 ;
      RECT 5.175 2.830 7.835 3.240 ;
      RECT 7.425 3.240 7.835 5.535 ;
      RECT 12.065 0.535 12.475 5.535 ;
      RECT 7.425 5.535 12.475 5.945 ;
    LAYER met2 ;
      RECT 2.395 1.135 2.905 2.035 ;
      RECT 9.695 1.135 10.205 2.035 ;
      RECT 1.210 2.335 1.720 3.435 ;
      RECT 2.790 2.335 3.300 3.435 ;
      RECT 3.580 2.335 4.090 3.435 ;
      RECT 8.510 2.335 9.020 3.435 ;
      RECT 9.300 2.335 9.810 3.435 ;
      RECT 10.880 2.335 11.390 3.435 ;
      RECT 2.000 2.335 2.510 4.935 ;
      RECT 10.090 2.335 10.600 4.935 ;
    LAYER met3 ;
      RECT 9.695 1.135 10.205 1.335 ;
      RECT 2.905 1.335 10.205 1.835 ;
      RECT 9.695 1.835 10.205 2.035 ;
      RECT 1.210 2.435 4.090 3.435 ;
      RECT 8.510 2.435 11.390 3.435 ;
      RECT 1.210 3.935 4.090 4.935 ;
      RECT 8.510 3.935 11.390 4.935 ;
    LAYER met4 ;
      RECT 4.090 2.435 11.390 3.435 ;
  END
END nmos_pair_placed

END LIBRARY
