# cm_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cm_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cm_resistor 0 0 ;
  SIZE 9.860 BY 50.080 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.330 47.490 4.640 47.990 ;
    END
  END P
  PIN CM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.330 1.190 6.530 1.690 ;
    END
  END CM
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.220 48.390 6.530 48.890 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 9.680 0.590 ;
      LAYER met1 ;
        RECT 0.180 49.490 9.680 49.900 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 49.490 ;
      LAYER met1 ;
        RECT 9.270 0.590 9.680 49.490 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.390 2.260 2.800 4.420 ;
      RECT 3.280 2.260 4.690 4.420 ;
      RECT 5.170 2.260 6.580 4.420 ;
      RECT 7.060 2.260 8.470 4.420 ;
      RECT 1.390 44.760 2.800 46.920 ;
      RECT 3.280 44.760 4.690 46.920 ;
      RECT 5.170 44.760 6.580 46.920 ;
      RECT 7.060 44.760 8.470 46.920 ;
      RECT 0.180 0.180 9.680 0.590 ;
      RECT 0.180 0.590 0.590 49.490 ;
      RECT 9.270 0.590 9.680 49.490 ;
      RECT 0.180 49.490 9.680 49.900 ;
    LAYER met1 ;
      RECT 3.330 1.190 4.640 4.390 ;
      RECT 5.220 1.190 6.530 4.390 ;
      RECT 1.440 2.290 2.750 46.890 ;
      RECT 7.110 2.290 8.420 46.890 ;
      RECT 3.330 44.790 4.640 47.990 ;
      RECT 5.220 44.790 6.530 48.890 ;
  END
END cm_resistor

END LIBRARY
