# bias_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bias_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_resistor 0 0 ;
  SIZE 7.970 BY 33.230 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.330 31.540 4.640 32.040 ;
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
        RECT 0.180 32.640 7.790 33.050 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 32.640 ;
      LAYER met1 ;
        RECT 7.380 0.590 7.790 32.640 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.390 2.260 2.800 4.420 ;
      RECT 3.280 2.260 4.690 4.420 ;
      RECT 5.170 2.260 6.580 4.420 ;
      RECT 1.390 28.810 2.800 30.970 ;
      RECT 3.280 28.810 4.690 30.970 ;
      RECT 5.170 28.810 6.580 30.970 ;
      RECT 0.180 0.180 7.790 0.590 ;
      RECT 0.180 0.590 0.590 32.640 ;
      RECT 7.380 0.590 7.790 32.640 ;
      RECT 0.180 32.640 7.790 33.050 ;
    LAYER met1 ;
      RECT 3.330 1.190 4.640 4.390 ;
      RECT 1.440 2.290 2.750 30.940 ;
      RECT 5.220 2.290 6.530 30.940 ;
      RECT 3.330 28.840 4.640 32.040 ;
  END
END bias_resistor

END LIBRARY
