# pmos_w0p425_l0p505_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w0p425_l0p505_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w0p425_l0p505_f2 0 0 ;
  SIZE 6.400 BY 6.480 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 4.140 5.045 5.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.545 1.340 3.850 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 2.640 5.045 3.640 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 6.070 0.740 ;
      LAYER met1 ;
        RECT 0.330 5.740 6.070 6.150 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 5.740 ;
      LAYER met1 ;
        RECT 5.660 0.740 6.070 5.740 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 2.715 1.910 3.680 2.240 ;
      RECT 1.525 1.910 2.090 2.240 ;
      RECT 1.525 2.240 1.695 2.985 ;
      RECT 2.320 2.520 2.490 2.985 ;
      RECT 3.115 2.520 3.285 2.985 ;
      RECT 3.910 2.520 4.080 2.985 ;
      RECT 4.305 1.910 4.875 2.240 ;
      RECT 4.705 2.240 4.875 2.985 ;
      RECT 0.330 0.330 6.070 0.740 ;
      RECT 0.330 0.740 0.740 3.365 ;
      RECT 5.660 0.740 6.070 3.365 ;
      RECT 0.330 3.365 6.070 3.775 ;
      RECT 0.330 3.775 0.740 5.740 ;
      RECT 5.660 3.775 6.070 5.740 ;
      RECT 0.330 5.740 6.070 6.150 ;
    LAYER met1 ;
      RECT 2.545 1.340 3.850 2.240 ;
      RECT 1.355 2.540 1.865 3.640 ;
      RECT 2.150 2.540 2.660 3.640 ;
      RECT 3.740 2.540 4.250 3.640 ;
      RECT 4.535 2.540 5.045 3.640 ;
      RECT 2.945 2.540 3.455 5.140 ;
    LAYER met2 ;
      RECT 2.545 1.340 3.850 2.240 ;
      RECT 1.355 2.540 1.865 3.640 ;
      RECT 2.150 2.540 2.660 3.640 ;
      RECT 3.740 2.540 4.250 3.640 ;
      RECT 4.535 2.540 5.045 3.640 ;
      RECT 2.945 2.540 3.455 5.140 ;
    LAYER met3 ;
      RECT 1.355 2.640 5.045 3.640 ;
      RECT 1.355 4.140 5.045 5.140 ;
  END
END pmos_w0p425_l0p505_f2

END LIBRARY
