# pmos_w0p42_l0p5_f1_double, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w0p42_l0p5_f1_double
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w0p42_l0p5_f1_double 0 0 ;
  SIZE 7.770 BY 8.660 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.445 5.230 5.325 6.230 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.630 2.430 4.140 3.330 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.445 3.730 5.325 4.730 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.420 1.420 6.350 1.830 ;
      LAYER met1 ;
        RECT 1.420 6.830 6.350 7.240 ;
      LAYER met1 ;
        RECT 1.420 1.830 1.830 6.830 ;
      LAYER met1 ;
        RECT 5.940 1.830 6.350 6.830 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 7.590 0.590 ;
      LAYER met1 ;
        RECT 0.180 8.070 7.590 8.480 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 8.070 ;
      LAYER met1 ;
        RECT 7.180 0.590 7.590 8.070 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 3.800 3.000 3.970 3.330 ;
      RECT 2.615 3.000 3.180 3.330 ;
      RECT 2.615 3.330 2.785 4.070 ;
      RECT 3.405 3.610 3.575 4.070 ;
      RECT 4.195 3.610 4.365 4.070 ;
      RECT 4.590 3.000 5.155 3.330 ;
      RECT 4.985 3.330 5.155 4.070 ;
      RECT 1.420 1.420 6.350 1.830 ;
      RECT 1.420 1.830 1.830 4.450 ;
      RECT 5.940 1.830 6.350 4.450 ;
      RECT 1.420 4.450 6.350 4.860 ;
      RECT 1.420 4.860 1.830 6.830 ;
      RECT 5.940 4.860 6.350 6.830 ;
      RECT 1.420 6.830 6.350 7.240 ;
      RECT 0.180 0.180 7.590 0.590 ;
      RECT 0.180 0.590 0.590 8.070 ;
      RECT 7.180 0.590 7.590 8.070 ;
      RECT 0.180 8.070 7.590 8.480 ;
    LAYER met1 ;
      RECT 3.630 2.430 4.140 3.330 ;
      RECT 2.445 3.630 2.955 4.730 ;
      RECT 4.025 3.630 4.535 4.730 ;
      RECT 4.815 3.630 5.325 4.730 ;
      RECT 3.235 3.630 3.745 6.230 ;
    LAYER met2 ;
      RECT 3.630 2.430 4.140 3.330 ;
      RECT 2.445 3.630 2.955 4.730 ;
      RECT 4.025 3.630 4.535 4.730 ;
      RECT 4.815 3.630 5.325 4.730 ;
      RECT 3.235 3.630 3.745 6.230 ;
    LAYER met3 ;
      RECT 2.445 3.730 5.325 4.730 ;
      RECT 2.445 5.230 5.325 6.230 ;
  END
END pmos_w0p42_l0p5_f1_double

END LIBRARY
