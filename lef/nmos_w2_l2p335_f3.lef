# nmos_w2_l2p335_f3, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w2_l2p335_f3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w2_l2p335_f3 0 0 ;
  SIZE 17.845 BY 6.520 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 3.990 16.655 4.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.040 1.190 11.800 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 2.490 16.655 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 17.665 0.590 ;
      LAYER met1 ;
        RECT 0.180 5.930 17.665 6.340 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 5.930 ;
      LAYER met1 ;
        RECT 17.255 0.590 17.665 5.930 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 6.210 1.760 11.630 2.090 ;
      RECT 2.275 1.760 3.755 2.090 ;
      RECT 2.275 2.090 2.445 4.410 ;
      RECT 4.900 2.370 5.070 4.410 ;
      RECT 7.525 2.370 7.695 4.410 ;
      RECT 10.150 2.370 10.320 4.410 ;
      RECT 12.775 2.370 12.945 4.410 ;
      RECT 14.085 1.760 15.570 2.090 ;
      RECT 15.400 2.090 15.570 4.410 ;
      RECT 0.180 0.180 17.665 0.590 ;
      RECT 0.180 0.590 0.590 4.790 ;
      RECT 17.255 0.590 17.665 4.790 ;
      RECT 0.180 4.790 17.665 5.200 ;
      RECT 0.180 5.200 0.590 5.930 ;
      RECT 17.255 5.200 17.665 5.930 ;
      RECT 0.180 5.930 17.665 6.340 ;
    LAYER met1 ;
      RECT 6.040 1.190 11.800 2.090 ;
      RECT 1.190 2.390 3.530 4.390 ;
      RECT 6.440 2.390 8.780 4.390 ;
      RECT 11.690 2.390 14.030 4.390 ;
      RECT 14.315 2.390 16.655 4.390 ;
      RECT 3.815 2.390 6.155 4.990 ;
      RECT 9.065 2.390 11.405 4.990 ;
    LAYER met2 ;
      RECT 6.040 1.190 11.800 2.090 ;
      RECT 1.190 2.390 3.530 4.390 ;
      RECT 6.440 2.390 8.780 4.390 ;
      RECT 11.690 2.390 14.030 4.390 ;
      RECT 14.315 2.390 16.655 4.390 ;
      RECT 3.815 2.390 6.155 4.990 ;
      RECT 9.065 2.390 11.405 4.990 ;
    LAYER met3 ;
      RECT 1.190 2.490 16.655 3.490 ;
      RECT 1.190 3.990 16.655 4.990 ;
  END
END nmos_w2_l2p335_f3

END LIBRARY
