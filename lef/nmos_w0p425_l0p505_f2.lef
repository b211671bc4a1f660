# nmos_w0p425_l0p505_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w0p425_l0p505_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w0p425_l0p505_f2 0 0 ;
  SIZE 6.220 BY 6.180 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 3.990 4.955 4.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.455 1.190 3.760 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.265 2.490 4.955 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 6.040 0.590 ;
      LAYER met1 ;
        RECT 0.180 5.590 6.040 6.000 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 5.590 ;
      LAYER met1 ;
        RECT 5.630 0.590 6.040 5.590 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.625 1.760 3.590 2.090 ;
      RECT 1.435 1.760 2.000 2.090 ;
      RECT 1.435 2.090 1.605 2.835 ;
      RECT 2.230 2.370 2.400 2.835 ;
      RECT 3.025 2.370 3.195 2.835 ;
      RECT 3.820 2.370 3.990 2.835 ;
      RECT 4.215 1.760 4.785 2.090 ;
      RECT 4.615 2.090 4.785 2.835 ;
      RECT 0.180 0.180 6.040 0.590 ;
      RECT 0.180 0.590 0.590 3.215 ;
      RECT 5.630 0.590 6.040 3.215 ;
      RECT 0.180 3.215 6.040 3.625 ;
      RECT 0.180 3.625 0.590 5.590 ;
      RECT 5.630 3.625 6.040 5.590 ;
      RECT 0.180 5.590 6.040 6.000 ;
    LAYER met1 ;
      RECT 2.455 1.190 3.760 2.090 ;
      RECT 1.265 2.390 1.775 3.490 ;
      RECT 2.060 2.390 2.570 3.490 ;
      RECT 3.650 2.390 4.160 3.490 ;
      RECT 4.445 2.390 4.955 3.490 ;
      RECT 2.855 2.390 3.365 4.990 ;
    LAYER met2 ;
      RECT 2.455 1.190 3.760 2.090 ;
      RECT 1.265 2.390 1.775 3.490 ;
      RECT 2.060 2.390 2.570 3.490 ;
      RECT 3.650 2.390 4.160 3.490 ;
      RECT 4.445 2.390 4.955 3.490 ;
      RECT 2.855 2.390 3.365 4.990 ;
    LAYER met3 ;
      RECT 1.265 2.490 4.955 3.490 ;
      RECT 1.265 3.990 4.955 4.990 ;
  END
END nmos_w0p425_l0p505_f2

END LIBRARY
