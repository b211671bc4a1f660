# pmos_w100_l0p5_f2_butted, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w100_l0p5_f2_butted
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w100_l0p5_f2_butted 0 0 ;
  SIZE 9.220 BY 104.010 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.355 4.140 7.865 5.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.960 1.340 5.260 2.240 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 1.355 2.640 7.865 3.640 ;
      LAYER met1 ;
        RECT 0.330 0.330 8.890 0.740 ;
      LAYER met1 ;
        RECT 0.330 103.270 8.890 103.680 ;
      LAYER met1 ;
        RECT 0.330 0.740 0.740 103.270 ;
      LAYER met1 ;
        RECT 8.480 0.740 8.890 103.270 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT 4.130 1.910 5.090 2.240 ;
      RECT 1.525 1.910 2.800 2.240 ;
      RECT 1.525 2.240 2.405 102.390 ;
      RECT 3.025 2.690 3.905 102.390 ;
      RECT 5.315 2.690 6.195 102.390 ;
      RECT 6.420 1.910 7.695 2.240 ;
      RECT 6.815 2.240 7.695 102.390 ;
      RECT 4.525 2.520 4.695 102.560 ;
      RECT 0.330 0.330 8.890 0.740 ;
      RECT 0.330 0.740 0.740 103.270 ;
      RECT 8.480 0.740 8.890 103.270 ;
      RECT 0.330 103.270 8.890 103.680 ;
    LAYER met1 ;
      RECT 3.960 1.340 5.260 2.240 ;
      RECT 1.355 2.540 2.575 102.540 ;
      RECT 2.855 2.540 4.075 102.540 ;
      RECT 4.355 2.540 4.865 102.540 ;
      RECT 5.145 2.540 6.365 102.540 ;
      RECT 6.645 2.540 7.865 102.540 ;
    LAYER met2 ;
      RECT 3.960 1.340 5.260 2.240 ;
      RECT 1.355 2.540 2.575 102.540 ;
      RECT 2.855 2.540 4.075 102.540 ;
      RECT 4.355 2.540 4.865 102.540 ;
      RECT 5.145 2.540 6.365 102.540 ;
      RECT 6.645 2.540 7.865 102.540 ;
    LAYER met3 ;
      RECT 1.355 2.640 7.865 3.640 ;
      RECT 1.355 4.140 7.865 5.140 ;
  END
END pmos_w100_l0p5_f2_butted

END LIBRARY
