# res_w0p35_l3p22_a6_parallel, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_w0p35_l3p22_a6_parallel
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_w0p35_l3p22_a6_parallel 0 0 ;
  SIZE 8.940 BY 11.900 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.235 10.210 6.705 10.710 ;
    END
  END P
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.235 1.190 6.705 1.690 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 8.760 0.590 ;
      LAYER met1 ;
        RECT 0.180 11.310 8.760 11.720 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 11.310 ;
      LAYER met1 ;
        RECT 8.350 0.590 8.760 11.310 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.390 2.260 1.740 4.420 ;
      RECT 2.220 2.260 2.570 4.420 ;
      RECT 3.050 2.260 3.400 4.420 ;
      RECT 3.880 2.260 4.230 4.420 ;
      RECT 4.710 2.260 5.060 4.420 ;
      RECT 5.540 2.260 5.890 4.420 ;
      RECT 6.370 2.260 6.720 4.420 ;
      RECT 7.200 2.260 7.550 4.420 ;
      RECT 1.390 7.480 1.740 9.640 ;
      RECT 2.220 7.480 2.570 9.640 ;
      RECT 3.050 7.480 3.400 9.640 ;
      RECT 3.880 7.480 4.230 9.640 ;
      RECT 4.710 7.480 5.060 9.640 ;
      RECT 5.540 7.480 5.890 9.640 ;
      RECT 6.370 7.480 6.720 9.640 ;
      RECT 7.200 7.480 7.550 9.640 ;
      RECT 0.180 0.180 8.760 0.590 ;
      RECT 0.180 0.590 0.590 11.310 ;
      RECT 8.350 0.590 8.760 11.310 ;
      RECT 0.180 11.310 8.760 11.720 ;
    LAYER met1 ;
      RECT 2.235 1.190 2.555 4.390 ;
      RECT 3.065 1.190 3.385 4.390 ;
      RECT 3.895 1.190 4.215 4.390 ;
      RECT 4.725 1.190 5.045 4.390 ;
      RECT 5.555 1.190 5.875 4.390 ;
      RECT 6.385 1.190 6.705 4.390 ;
      RECT 1.440 2.290 1.690 9.610 ;
      RECT 7.250 2.290 7.500 9.610 ;
      RECT 2.235 7.510 2.555 10.710 ;
      RECT 3.065 7.510 3.385 10.710 ;
      RECT 3.895 7.510 4.215 10.710 ;
      RECT 4.725 7.510 5.045 10.710 ;
      RECT 5.555 7.510 5.875 10.710 ;
      RECT 6.385 7.510 6.705 10.710 ;
  END
END res_w0p35_l3p22_a6_parallel

END LIBRARY
