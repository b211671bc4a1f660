# nmos_pair_placed, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_pair_placed
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_pair_placed 0 0 ;
  SIZE 12.820 BY 6.180 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 3.990 4.145 4.990 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 8.675 3.990 11.555 4.990 ;
    END
  END D2
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.450 1.190 2.960 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 2.490 4.145 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 4.820 0.590 5.230 5.590 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.620 1.760 2.790 2.090 ;
      RECT 10.030 1.760 10.200 2.090 ;
      RECT 1.435 1.760 2.000 2.090 ;
      RECT 1.435 2.090 1.605 2.830 ;
      RECT 2.225 2.370 2.395 2.830 ;
      RECT 3.015 2.370 3.185 2.830 ;
      RECT 3.410 1.760 3.975 2.090 ;
      RECT 3.805 2.090 3.975 2.830 ;
      RECT 8.845 1.760 9.410 2.090 ;
      RECT 8.845 2.090 9.015 2.830 ;
      RECT 9.635 2.370 9.805 2.830 ;
      RECT 10.425 2.370 10.595 2.830 ;
      RECT 10.820 1.760 11.385 2.090 ;
      RECT 11.215 2.090 11.385 2.830 ;
      RECT 0.180 0.180 5.230 0.590 ;
      RECT 0.180 0.590 0.590 3.210 ;
      RECT 4.820 0.590 5.230 3.210 ;
      RECT 0.180 3.210 5.230 3.620 ;
      RECT 0.180 3.620 0.590 5.590 ;
      RECT 4.820 3.620 5.230 5.590 ;
      RECT 0.180 5.590 5.230 6.000 ;
      RECT 7.590 0.180 12.640 0.590 ;
      RECT 7.590 0.590 8.000 3.210 ;
      RECT 12.230 0.590 12.640 3.210 ;
      RECT 7.590 3.210 12.640 3.620 ;
      RECT 7.590 3.620 8.000 5.590 ;
      RECT 12.230 3.620 12.640 5.590 ;
      RECT 7.590 5.590 12.640 6.000 ;
    LAYER met1 ;
      RECT 2.450 1.190 2.960 2.090 ;
      RECT 9.860 1.190 10.370 2.090 ;
      RECT 1.265 2.390 1.775 3.490 ;
      RECT 2.845 2.390 3.355 3.490 ;
      RECT 3.635 2.390 4.145 3.490 ;
      RECT 8.675 2.390 9.185 3.490 ;
      RECT 9.465 2.390 9.975 3.490 ;
      RECT 11.045 2.390 11.555 3.490 ;
      RECT 2.055 2.390 2.565 4.990 ;
      RECT 10.255 2.390 10.765 4.990 ;
      RECT 0.180 0.180 5.230 0.590 ;
      RECT 0.180 0.590 0.590 5.590 ;
      RECT 0.180 5.590 5.230 6.000 ;
      RECT 7.590 0.180 12.640 0.590 ;
      RECT 7.590 0.590 8.000 2.885 ;
      RECT 5.230 2.885 8.000 3.295 ;
      RECT 7.590 3.295 8.000 5.590 ;
      RECT 12.230 0.590 12.640 5.590 ;
      RECT 7.590 5.590 12.640 6.000 ;
    LAYER met2 ;
      RECT 2.450 1.190 2.960 2.090 ;
      RECT 9.860 1.190 10.370 2.090 ;
      RECT 1.265 2.390 1.775 3.490 ;
      RECT 2.845 2.390 3.355 3.490 ;
      RECT 3.635 2.390 4.145 3.490 ;
      RECT 8.675 2.390 9.185 3.490 ;
      RECT 9.465 2.390 9.975 3.490 ;
      RECT 11.045 2.390 11.555 3.490 ;
      RECT 2.055 2.390 2.565 4.990 ;
      RECT 10.255 2.390 10.765 4.990 ;
    LAYER met3 ;
      RECT 9.860 1.190 10.370 1.390 ;
      RECT 2.960 1.390 10.370 1.890 ;
      RECT 9.860 1.890 10.370 2.090 ;
      RECT 1.265 2.490 4.145 3.490 ;
      RECT 8.675 2.490 11.555 3.490 ;
      RECT 1.265 3.990 4.145 4.990 ;
      RECT 8.675 3.990 11.555 4.990 ;
    LAYER met4 ;
      RECT 4.145 2.490 11.555 3.490 ;
  END
END nmos_pair_placed

END LIBRARY
