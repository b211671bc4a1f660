# nmos_w2_l2p335_f3, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_w2_l2p335_f3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_w2_l2p335_f3 0 0 ;
  SIZE 17.735 BY 6.410 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 3.935 16.600 4.935 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.985 1.135 11.745 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 2.435 16.600 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 17.610 0.535 ;
      LAYER met1 ;
        RECT 0.125 5.875 17.610 6.285 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 5.875 ;
      LAYER met1 ;
        RECT 17.200 0.535 17.610 5.875 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 6.155 1.705 11.575 2.035 ;
      RECT 2.220 1.705 3.700 2.035 ;
      RECT 2.220 2.035 2.390 4.355 ;
      RECT 4.845 2.315 5.015 4.355 ;
      RECT 7.470 2.315 7.640 4.355 ;
      RECT 10.095 2.315 10.265 4.355 ;
      RECT 12.720 2.315 12.890 4.355 ;
      RECT 14.030 1.705 15.515 2.035 ;
      RECT 15.345 2.035 15.515 4.355 ;
      RECT 0.125 0.125 17.610 0.535 ;
      RECT 0.125 0.535 0.535 4.735 ;
      RECT 17.200 0.535 17.610 4.735 ;
      RECT 0.125 4.735 17.610 5.145 ;
      RECT 0.125 5.145 0.535 5.875 ;
      RECT 17.200 5.145 17.610 5.875 ;
      RECT 0.125 5.875 17.610 6.285 ;
    LAYER met1 ;
      RECT 5.985 1.135 11.745 2.035 ;
      RECT 1.135 2.335 3.475 4.335 ;
      RECT 6.385 2.335 8.725 4.335 ;
      RECT 11.635 2.335 13.975 4.335 ;
      RECT 14.260 2.335 16.600 4.335 ;
      RECT 3.760 2.335 6.100 4.935 ;
      RECT 9.010 2.335 11.350 4.935 ;
    LAYER met2 ;
      RECT 5.985 1.135 11.745 2.035 ;
      RECT 1.135 2.335 3.475 4.335 ;
      RECT 6.385 2.335 8.725 4.335 ;
      RECT 11.635 2.335 13.975 4.335 ;
      RECT 14.260 2.335 16.600 4.335 ;
      RECT 3.760 2.335 6.100 4.935 ;
      RECT 9.010 2.335 11.350 4.935 ;
    LAYER met3 ;
      RECT 1.135 2.435 16.600 3.435 ;
      RECT 1.135 3.935 16.600 4.935 ;
  END
END nmos_w2_l2p335_f3

END LIBRARY
