# sense_resistor, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sense_resistor 0 0 ;
  SIZE 101.660 BY 32.080 ;
  PIN ISNS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.650 30.390 94.010 30.890 ;
    END
  END ISNS
  PIN ISNS_RTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.650 1.190 94.010 1.690 ;
    END
  END ISNS_RTN
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 101.480 0.590 ;
      LAYER met1 ;
        RECT 0.180 31.490 101.480 31.900 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 31.490 ;
      LAYER met1 ;
        RECT 101.070 0.590 101.480 31.490 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.390 2.260 7.120 4.420 ;
      RECT 7.600 2.260 13.330 4.420 ;
      RECT 13.810 2.260 19.540 4.420 ;
      RECT 20.020 2.260 25.750 4.420 ;
      RECT 26.230 2.260 31.960 4.420 ;
      RECT 32.440 2.260 38.170 4.420 ;
      RECT 38.650 2.260 44.380 4.420 ;
      RECT 44.860 2.260 50.590 4.420 ;
      RECT 51.070 2.260 56.800 4.420 ;
      RECT 57.280 2.260 63.010 4.420 ;
      RECT 63.490 2.260 69.220 4.420 ;
      RECT 69.700 2.260 75.430 4.420 ;
      RECT 75.910 2.260 81.640 4.420 ;
      RECT 82.120 2.260 87.850 4.420 ;
      RECT 88.330 2.260 94.060 4.420 ;
      RECT 94.540 2.260 100.270 4.420 ;
      RECT 1.390 27.660 7.120 29.820 ;
      RECT 7.600 27.660 13.330 29.820 ;
      RECT 13.810 27.660 19.540 29.820 ;
      RECT 20.020 27.660 25.750 29.820 ;
      RECT 26.230 27.660 31.960 29.820 ;
      RECT 32.440 27.660 38.170 29.820 ;
      RECT 38.650 27.660 44.380 29.820 ;
      RECT 44.860 27.660 50.590 29.820 ;
      RECT 51.070 27.660 56.800 29.820 ;
      RECT 57.280 27.660 63.010 29.820 ;
      RECT 63.490 27.660 69.220 29.820 ;
      RECT 69.700 27.660 75.430 29.820 ;
      RECT 75.910 27.660 81.640 29.820 ;
      RECT 82.120 27.660 87.850 29.820 ;
      RECT 88.330 27.660 94.060 29.820 ;
      RECT 94.540 27.660 100.270 29.820 ;
      RECT 0.180 0.180 101.480 0.590 ;
      RECT 0.180 0.590 0.590 31.490 ;
      RECT 101.070 0.590 101.480 31.490 ;
      RECT 0.180 31.490 101.480 31.900 ;
    LAYER met1 ;
      RECT 7.650 1.190 13.280 4.390 ;
      RECT 13.860 1.190 19.490 4.390 ;
      RECT 20.070 1.190 25.700 4.390 ;
      RECT 26.280 1.190 31.910 4.390 ;
      RECT 32.490 1.190 38.120 4.390 ;
      RECT 38.700 1.190 44.330 4.390 ;
      RECT 44.910 1.190 50.540 4.390 ;
      RECT 51.120 1.190 56.750 4.390 ;
      RECT 57.330 1.190 62.960 4.390 ;
      RECT 63.540 1.190 69.170 4.390 ;
      RECT 69.750 1.190 75.380 4.390 ;
      RECT 75.960 1.190 81.590 4.390 ;
      RECT 82.170 1.190 87.800 4.390 ;
      RECT 88.380 1.190 94.010 4.390 ;
      RECT 1.440 2.290 7.070 29.790 ;
      RECT 94.590 2.290 100.220 29.790 ;
      RECT 7.650 27.690 13.280 30.890 ;
      RECT 13.860 27.690 19.490 30.890 ;
      RECT 20.070 27.690 25.700 30.890 ;
      RECT 26.280 27.690 31.910 30.890 ;
      RECT 32.490 27.690 38.120 30.890 ;
      RECT 38.700 27.690 44.330 30.890 ;
      RECT 44.910 27.690 50.540 30.890 ;
      RECT 51.120 27.690 56.750 30.890 ;
      RECT 57.330 27.690 62.960 30.890 ;
      RECT 63.540 27.690 69.170 30.890 ;
      RECT 69.750 27.690 75.380 30.890 ;
      RECT 75.960 27.690 81.590 30.890 ;
      RECT 82.170 27.690 87.800 30.890 ;
      RECT 88.380 27.690 94.010 30.890 ;
  END
END sense_resistor

END LIBRARY
