# narray_w0p42_l2p335_aba, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO narray_w0p42_l2p335_aba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN narray_w0p42_l2p335_aba 0 0 ;
  SIZE 20.465 BY 7.680 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 5.490 19.275 6.490 ;
    END
  END D
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 3.990 19.275 4.990 ;
    END
  END E
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.040 1.190 14.420 2.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.190 2.490 19.275 3.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 20.285 0.590 ;
      LAYER met1 ;
        RECT 0.180 7.090 20.285 7.500 ;
      LAYER met1 ;
        RECT 0.180 0.590 0.590 7.090 ;
      LAYER met1 ;
        RECT 19.875 0.590 20.285 7.090 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 6.210 1.760 14.250 2.090 ;
      RECT 2.275 1.760 3.755 2.090 ;
      RECT 2.275 2.090 2.445 2.830 ;
      RECT 4.900 2.370 5.070 2.830 ;
      RECT 7.525 2.370 7.695 2.830 ;
      RECT 10.150 2.370 10.320 2.830 ;
      RECT 12.770 2.370 12.940 2.830 ;
      RECT 15.395 2.370 15.565 2.830 ;
      RECT 16.705 1.760 18.190 2.090 ;
      RECT 18.020 2.090 18.190 2.830 ;
      RECT 0.180 0.180 20.285 0.590 ;
      RECT 0.180 0.590 0.590 3.210 ;
      RECT 19.875 0.590 20.285 3.210 ;
      RECT 0.180 3.210 20.285 3.620 ;
      RECT 0.180 3.620 0.590 7.090 ;
      RECT 19.875 3.620 20.285 7.090 ;
      RECT 0.180 7.090 20.285 7.500 ;
    LAYER met1 ;
      RECT 6.040 1.190 14.420 2.090 ;
      RECT 1.190 2.390 3.530 3.490 ;
      RECT 6.440 2.390 8.780 3.490 ;
      RECT 14.310 2.390 16.650 3.490 ;
      RECT 16.935 2.390 19.275 3.490 ;
      RECT 9.065 2.390 11.405 4.990 ;
      RECT 3.815 2.390 6.155 6.490 ;
      RECT 11.685 2.390 14.025 6.490 ;
    LAYER met2 ;
      RECT 6.040 1.190 14.420 2.090 ;
      RECT 1.190 2.390 3.530 3.490 ;
      RECT 6.440 2.390 8.780 3.490 ;
      RECT 14.310 2.390 16.650 3.490 ;
      RECT 16.935 2.390 19.275 3.490 ;
      RECT 9.065 2.390 11.405 4.990 ;
      RECT 3.815 2.390 6.155 6.490 ;
      RECT 11.685 2.390 14.025 6.490 ;
    LAYER met3 ;
      RECT 1.190 2.490 19.275 3.490 ;
      RECT 1.190 3.990 19.275 4.990 ;
      RECT 1.190 5.490 19.275 6.490 ;
  END
END narray_w0p42_l2p335_aba

END LIBRARY
