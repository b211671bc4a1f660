# res_w0p35_l3p22_a6_parallel, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_w0p35_l3p22_a6_parallel
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_w0p35_l3p22_a6_parallel 0 0 ;
  SIZE 8.830 BY 11.790 ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.180 10.155 6.650 10.655 ;
    END
  END P
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.180 1.135 6.650 1.635 ;
    END
  END N
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 8.705 0.535 ;
      LAYER met1 ;
        RECT 0.125 11.255 8.705 11.665 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 11.255 ;
      LAYER met1 ;
        RECT 8.295 0.535 8.705 11.255 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 2.205 1.685 4.365 ;
      RECT 2.165 2.205 2.515 4.365 ;
      RECT 2.995 2.205 3.345 4.365 ;
      RECT 3.825 2.205 4.175 4.365 ;
      RECT 4.655 2.205 5.005 4.365 ;
      RECT 5.485 2.205 5.835 4.365 ;
      RECT 6.315 2.205 6.665 4.365 ;
      RECT 7.145 2.205 7.495 4.365 ;
      RECT 1.335 7.425 1.685 9.585 ;
      RECT 2.165 7.425 2.515 9.585 ;
      RECT 2.995 7.425 3.345 9.585 ;
      RECT 3.825 7.425 4.175 9.585 ;
      RECT 4.655 7.425 5.005 9.585 ;
      RECT 5.485 7.425 5.835 9.585 ;
      RECT 6.315 7.425 6.665 9.585 ;
      RECT 7.145 7.425 7.495 9.585 ;
      RECT 0.125 0.125 8.705 0.535 ;
      RECT 0.125 0.535 0.535 11.255 ;
      RECT 8.295 0.535 8.705 11.255 ;
      RECT 0.125 11.255 8.705 11.665 ;
    LAYER met1 ;
      RECT 2.180 1.135 2.500 4.335 ;
      RECT 3.010 1.135 3.330 4.335 ;
      RECT 3.840 1.135 4.160 4.335 ;
      RECT 4.670 1.135 4.990 4.335 ;
      RECT 5.500 1.135 5.820 4.335 ;
      RECT 6.330 1.135 6.650 4.335 ;
      RECT 1.385 2.235 1.635 9.555 ;
      RECT 7.195 2.235 7.445 9.555 ;
      RECT 2.180 7.455 2.500 10.655 ;
      RECT 3.010 7.455 3.330 10.655 ;
      RECT 3.840 7.455 4.160 10.655 ;
      RECT 4.670 7.455 4.990 10.655 ;
      RECT 5.500 7.455 5.820 10.655 ;
      RECT 6.330 7.455 6.650 10.655 ;
  END
END res_w0p35_l3p22_a6_parallel

END LIBRARY
