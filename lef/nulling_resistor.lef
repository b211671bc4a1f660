# nulling_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nulling_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nulling_resistor 0 0 ;
  SIZE 7.970 BY 19.380 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.330 17.690 4.640 18.190 ;
    END
  END P
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.330 1.190 4.640 1.690 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 7.790 0.590 ;
      LAYER met1 ;
        RECT 0.180 18.790 7.790 19.200 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 18.790 ;
      LAYER met1 ;
        RECT 7.380 0.590 7.790 18.790 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.390 2.260 2.800 4.420 ;
      RECT 3.280 2.260 4.690 4.420 ;
      RECT 5.170 2.260 6.580 4.420 ;
      RECT 1.390 14.960 2.800 17.120 ;
      RECT 3.280 14.960 4.690 17.120 ;
      RECT 5.170 14.960 6.580 17.120 ;
      RECT 0.180 0.180 7.790 0.590 ;
      RECT 0.180 0.590 0.590 18.790 ;
      RECT 7.380 0.590 7.790 18.790 ;
      RECT 0.180 18.790 7.790 19.200 ;
    LAYER met1 ;
      RECT 3.330 1.190 4.640 4.390 ;
      RECT 1.440 2.290 2.750 17.090 ;
      RECT 5.220 2.290 6.530 17.090 ;
      RECT 3.330 14.990 4.640 18.190 ;
  END
END nulling_resistor

END LIBRARY
