# ppair_w10_l1_f4, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ppair_w10_l1_f4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ppair_w10_l1_f4 0 0 ;
  SIZE 17.330 BY 27.560 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.490 9.680 14.490 17.880 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 14.990 8.180 15.990 19.380 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 13.080 2.340 13.480 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.340 14.080 2.340 14.480 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 11.990 11.180 12.990 16.380 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 17.000 0.740 ;
      LAYER met1 ;
        RECT 0.330 26.820 17.000 27.230 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 26.820 ;
      LAYER met1 ;
        RECT 16.590 0.740 17.000 26.820 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 4.550 2.260 4.720 12.300 ;
      RECT 5.840 2.260 6.010 12.300 ;
      RECT 7.130 2.260 7.300 12.300 ;
      RECT 8.420 2.260 8.590 12.300 ;
      RECT 9.710 2.260 9.880 12.300 ;
      RECT 3.260 2.260 3.430 12.580 ;
      RECT 3.260 12.580 4.075 12.910 ;
      RECT 5.115 12.580 5.445 12.910 ;
      RECT 6.405 12.580 6.735 12.910 ;
      RECT 7.695 12.580 8.025 12.910 ;
      RECT 8.985 12.580 9.315 12.910 ;
      RECT 11.000 2.260 11.170 12.580 ;
      RECT 10.355 12.580 11.170 12.910 ;
      RECT 5.115 14.650 5.445 14.980 ;
      RECT 6.405 14.650 6.735 14.980 ;
      RECT 7.695 14.650 8.025 14.980 ;
      RECT 8.985 14.650 9.315 14.980 ;
      RECT 3.260 14.650 4.075 14.980 ;
      RECT 3.260 14.980 3.430 25.300 ;
      RECT 4.550 15.260 4.720 25.300 ;
      RECT 5.840 15.260 6.010 25.300 ;
      RECT 7.130 15.260 7.300 25.300 ;
      RECT 8.420 15.260 8.590 25.300 ;
      RECT 9.710 15.260 9.880 25.300 ;
      RECT 10.355 14.650 11.170 14.980 ;
      RECT 11.000 14.980 11.170 25.300 ;
      RECT 0.330 0.330 17.000 0.740 ;
      RECT 0.330 0.740 0.740 1.470 ;
      RECT 16.590 0.740 17.000 1.470 ;
      RECT 0.330 1.470 17.000 1.880 ;
      RECT 0.330 1.880 0.740 13.575 ;
      RECT 16.590 1.880 17.000 13.575 ;
      RECT 0.330 13.575 17.000 13.985 ;
      RECT 0.330 13.985 0.740 25.680 ;
      RECT 16.590 13.985 17.000 25.680 ;
      RECT 0.330 25.680 17.000 26.090 ;
      RECT 0.330 26.090 0.740 26.820 ;
      RECT 16.590 26.090 17.000 26.820 ;
      RECT 0.330 26.820 17.000 27.230 ;
    LAYER met1 ;
      RECT 2.840 2.280 3.850 12.280 ;
      RECT 4.130 2.280 5.140 12.280 ;
      RECT 5.420 2.280 6.430 12.280 ;
      RECT 6.710 2.280 7.720 12.280 ;
      RECT 8.000 2.280 9.010 12.280 ;
      RECT 9.290 2.280 10.300 12.280 ;
      RECT 10.580 2.280 11.590 12.280 ;
      RECT 6.405 12.580 6.735 12.910 ;
      RECT 7.695 12.580 8.025 12.910 ;
      RECT 5.115 14.650 5.445 14.980 ;
      RECT 5.115 12.580 5.445 12.910 ;
      RECT 8.985 12.580 9.315 12.910 ;
      RECT 5.135 12.910 5.425 13.080 ;
      RECT 9.005 12.910 9.295 13.080 ;
      RECT 2.340 13.080 11.590 13.480 ;
      RECT 6.425 13.480 6.715 14.650 ;
      RECT 7.715 13.480 8.005 14.650 ;
      RECT 6.405 14.650 6.735 14.980 ;
      RECT 7.695 14.650 8.025 14.980 ;
      RECT 8.985 14.650 9.315 14.980 ;
      RECT 2.840 15.280 3.850 25.280 ;
      RECT 4.130 15.280 5.140 25.280 ;
      RECT 5.420 15.280 6.430 25.280 ;
      RECT 6.710 15.280 7.720 25.280 ;
      RECT 8.000 15.280 9.010 25.280 ;
      RECT 9.290 15.280 10.300 25.280 ;
      RECT 10.580 15.280 11.590 25.280 ;
    LAYER met2 ;
      RECT 2.840 2.280 3.850 12.280 ;
      RECT 4.130 2.280 5.140 12.280 ;
      RECT 5.420 2.280 6.430 12.280 ;
      RECT 6.710 2.280 7.720 12.280 ;
      RECT 8.000 2.280 9.010 12.280 ;
      RECT 9.290 2.280 10.300 12.280 ;
      RECT 10.580 2.280 11.590 12.280 ;
      RECT 6.405 12.580 6.735 12.910 ;
      RECT 7.695 12.580 8.025 12.910 ;
      RECT 6.425 12.910 6.715 14.080 ;
      RECT 7.715 12.910 8.005 14.080 ;
      RECT 2.340 14.080 11.590 14.480 ;
      RECT 5.135 14.480 5.425 14.650 ;
      RECT 9.005 14.480 9.295 14.650 ;
      RECT 5.115 14.650 5.445 14.980 ;
      RECT 8.985 14.650 9.315 14.980 ;
      RECT 2.840 15.280 3.850 25.280 ;
      RECT 4.130 15.280 5.140 25.280 ;
      RECT 5.420 15.280 6.430 25.280 ;
      RECT 6.710 15.280 7.720 25.280 ;
      RECT 8.000 15.280 9.010 25.280 ;
      RECT 9.290 15.280 10.300 25.280 ;
      RECT 10.580 15.280 11.590 25.280 ;
    LAYER met3 ;
      RECT 2.840 8.180 15.990 9.180 ;
      RECT 2.840 9.680 15.990 10.680 ;
      RECT 2.840 11.180 15.990 12.180 ;
      RECT 2.840 15.380 15.990 16.380 ;
      RECT 2.840 16.880 15.990 17.880 ;
      RECT 2.840 18.380 15.990 19.380 ;
  END
END ppair_w10_l1_f4

END LIBRARY
