# narray_w0p42_l2p335_aba, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO narray_w0p42_l2p335_aba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN narray_w0p42_l2p335_aba 0 0 ;
  SIZE 20.355 BY 7.570 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 5.435 19.220 6.435 ;
    END
  END D
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 3.935 19.220 4.935 ;
    END
  END E
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.985 1.135 14.365 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 2.435 19.220 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 20.230 0.535 ;
      LAYER met1 ;
        RECT 0.125 7.035 20.230 7.445 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 7.035 ;
      LAYER met1 ;
        RECT 19.820 0.535 20.230 7.035 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 6.155 1.705 14.195 2.035 ;
      RECT 2.220 1.705 3.700 2.035 ;
      RECT 2.220 2.035 2.390 2.775 ;
      RECT 4.845 2.315 5.015 2.775 ;
      RECT 7.470 2.315 7.640 2.775 ;
      RECT 10.095 2.315 10.265 2.775 ;
      RECT 12.715 2.315 12.885 2.775 ;
      RECT 15.340 2.315 15.510 2.775 ;
      RECT 16.650 1.705 18.135 2.035 ;
      RECT 17.965 2.035 18.135 2.775 ;
      RECT 0.125 0.125 20.230 0.535 ;
      RECT 0.125 0.535 0.535 3.155 ;
      RECT 19.820 0.535 20.230 3.155 ;
      RECT 0.125 3.155 20.230 3.565 ;
      RECT 0.125 3.565 0.535 7.035 ;
      RECT 19.820 3.565 20.230 7.035 ;
      RECT 0.125 7.035 20.230 7.445 ;
    LAYER met1 ;
      RECT 5.985 1.135 14.365 2.035 ;
      RECT 1.135 2.335 3.475 3.435 ;
      RECT 6.385 2.335 8.725 3.435 ;
      RECT 14.255 2.335 16.595 3.435 ;
      RECT 16.880 2.335 19.220 3.435 ;
      RECT 9.010 2.335 11.350 4.935 ;
      RECT 3.760 2.335 6.100 6.435 ;
      RECT 11.630 2.335 13.970 6.435 ;
    LAYER met2 ;
      RECT 5.985 1.135 14.365 2.035 ;
      RECT 1.135 2.335 3.475 3.435 ;
      RECT 6.385 2.335 8.725 3.435 ;
      RECT 14.255 2.335 16.595 3.435 ;
      RECT 16.880 2.335 19.220 3.435 ;
      RECT 9.010 2.335 11.350 4.935 ;
      RECT 3.760 2.335 6.100 6.435 ;
      RECT 11.630 2.335 13.970 6.435 ;
    LAYER met3 ;
      RECT 1.135 2.435 19.220 3.435 ;
      RECT 1.135 3.935 19.220 4.935 ;
      RECT 1.135 5.435 19.220 6.435 ;
  END
END narray_w0p42_l2p335_aba

END LIBRARY
