# damping_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO damping_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN damping_resistor 0 0 ;
  SIZE 5.810 BY 12.880 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.610 11.190 3.200 11.690 ;
    END
  END P
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.610 1.190 3.200 1.690 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 5.630 0.590 ;
      LAYER met1 ;
        RECT 0.180 12.290 5.630 12.700 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 12.290 ;
      LAYER met1 ;
        RECT 5.220 0.590 5.630 12.290 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.390 2.260 2.080 4.420 ;
      RECT 2.560 2.260 3.250 4.420 ;
      RECT 3.730 2.260 4.420 4.420 ;
      RECT 1.390 8.460 2.080 10.620 ;
      RECT 2.560 8.460 3.250 10.620 ;
      RECT 3.730 8.460 4.420 10.620 ;
      RECT 0.180 0.180 5.630 0.590 ;
      RECT 0.180 0.590 0.590 12.290 ;
      RECT 5.220 0.590 5.630 12.290 ;
      RECT 0.180 12.290 5.630 12.700 ;
    LAYER met1 ;
      RECT 2.610 1.190 3.200 4.390 ;
      RECT 1.440 2.290 2.030 10.590 ;
      RECT 3.780 2.290 4.370 10.590 ;
      RECT 2.610 8.490 3.200 11.690 ;
  END
END damping_resistor

END LIBRARY
