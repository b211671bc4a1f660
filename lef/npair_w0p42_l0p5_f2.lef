# npair_w0p42_l0p5_f2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO npair_w0p42_l0p5_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN npair_w0p42_l0p5_f2 0 0 ;
  SIZE 11.840 BY 13.470 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 8.205 2.635 9.205 10.835 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.705 1.135 10.705 12.335 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.135 6.035 2.135 6.435 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.135 7.035 2.135 7.435 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 6.705 4.135 7.705 9.335 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 11.715 0.535 ;
      LAYER met1 ;
        RECT 0.125 12.935 11.715 13.345 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 12.935 ;
      LAYER met1 ;
        RECT 11.305 0.535 11.715 12.935 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 3.595 4.795 3.765 5.255 ;
      RECT 4.385 4.795 4.555 5.255 ;
      RECT 5.175 4.795 5.345 5.255 ;
      RECT 2.805 4.795 2.975 5.535 ;
      RECT 2.805 5.535 3.370 5.865 ;
      RECT 3.910 5.535 4.240 5.865 ;
      RECT 4.700 5.535 5.030 5.865 ;
      RECT 5.965 4.795 6.135 5.535 ;
      RECT 5.570 5.535 6.135 5.865 ;
      RECT 3.910 7.605 4.240 7.935 ;
      RECT 4.700 7.605 5.030 7.935 ;
      RECT 2.805 7.605 3.370 7.935 ;
      RECT 2.805 7.935 2.975 8.675 ;
      RECT 3.595 8.215 3.765 8.675 ;
      RECT 4.385 8.215 4.555 8.675 ;
      RECT 5.175 8.215 5.345 8.675 ;
      RECT 5.570 7.605 6.135 7.935 ;
      RECT 5.965 7.935 6.135 8.675 ;
      RECT 0.125 0.125 11.715 0.535 ;
      RECT 0.125 0.535 0.535 4.005 ;
      RECT 11.305 0.535 11.715 4.005 ;
      RECT 0.125 4.005 11.715 4.415 ;
      RECT 0.125 4.415 0.535 6.530 ;
      RECT 11.305 4.415 11.715 6.530 ;
      RECT 0.125 6.530 11.715 6.940 ;
      RECT 0.125 6.940 0.535 9.055 ;
      RECT 11.305 6.940 11.715 9.055 ;
      RECT 0.125 9.055 11.715 9.465 ;
      RECT 0.125 9.465 0.535 12.935 ;
      RECT 11.305 9.465 11.715 12.935 ;
      RECT 0.125 12.935 11.715 13.345 ;
    LAYER met1 ;
      RECT 2.635 4.135 3.145 5.235 ;
      RECT 3.425 2.635 3.935 5.235 ;
      RECT 4.215 4.135 4.725 5.235 ;
      RECT 5.005 1.135 5.515 5.235 ;
      RECT 5.795 4.135 6.305 5.235 ;
      RECT 4.700 5.535 5.030 5.865 ;
      RECT 3.910 7.605 4.240 7.935 ;
      RECT 3.910 5.535 4.240 5.865 ;
      RECT 3.930 5.865 4.220 6.035 ;
      RECT 2.135 6.035 6.305 6.435 ;
      RECT 4.720 6.435 5.010 7.605 ;
      RECT 4.700 7.605 5.030 7.935 ;
      RECT 2.635 8.235 3.145 9.335 ;
      RECT 4.215 8.235 4.725 9.335 ;
      RECT 5.795 8.235 6.305 9.335 ;
      RECT 5.005 8.235 5.515 10.835 ;
      RECT 3.425 8.235 3.935 12.335 ;
    LAYER met2 ;
      RECT 2.635 4.135 3.145 5.235 ;
      RECT 3.425 2.635 3.935 5.235 ;
      RECT 4.215 4.135 4.725 5.235 ;
      RECT 5.005 1.135 5.515 5.235 ;
      RECT 5.795 4.135 6.305 5.235 ;
      RECT 4.700 5.535 5.030 5.865 ;
      RECT 4.720 5.865 5.010 7.035 ;
      RECT 2.135 7.035 6.305 7.435 ;
      RECT 3.930 7.435 4.220 7.605 ;
      RECT 3.910 7.605 4.240 7.935 ;
      RECT 2.635 8.235 3.145 9.335 ;
      RECT 4.215 8.235 4.725 9.335 ;
      RECT 5.795 8.235 6.305 9.335 ;
      RECT 5.005 8.235 5.515 10.835 ;
      RECT 3.425 8.235 3.935 12.335 ;
    LAYER met3 ;
      RECT 2.635 1.135 10.705 2.135 ;
      RECT 2.635 2.635 10.705 3.635 ;
      RECT 2.635 4.135 10.705 5.135 ;
      RECT 2.635 8.335 10.705 9.335 ;
      RECT 2.635 9.835 10.705 10.835 ;
      RECT 2.635 11.335 10.705 12.335 ;
  END
END npair_w0p42_l0p5_f2

END LIBRARY
