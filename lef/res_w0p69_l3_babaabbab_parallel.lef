# res_w0p69_l3_babaabbab_parallel, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_w0p69_l3_babaabbab_parallel
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN res_w0p69_l3_babaabbab_parallel 0 0 ;
  SIZE 15.960 BY 13.370 ;
  PIN X
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.725 11.735 11.335 12.235 ;
    END
  END X
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.725 1.135 14.825 1.635 ;
      LAYER met2 ;
        RECT 2.555 10.835 14.825 11.335 ;
    END
  END M
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.555 2.035 12.505 2.535 ;
    END
  END Y
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 15.835 0.535 ;
      LAYER met1 ;
        RECT 0.125 12.835 15.835 13.245 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 12.835 ;
      LAYER met1 ;
        RECT 15.425 0.535 15.835 12.835 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.335 3.105 2.025 5.265 ;
      RECT 2.505 3.105 3.195 5.265 ;
      RECT 3.675 3.105 4.365 5.265 ;
      RECT 4.845 3.105 5.535 5.265 ;
      RECT 6.015 3.105 6.705 5.265 ;
      RECT 7.185 3.105 7.875 5.265 ;
      RECT 8.355 3.105 9.045 5.265 ;
      RECT 9.525 3.105 10.215 5.265 ;
      RECT 10.695 3.105 11.385 5.265 ;
      RECT 11.865 3.105 12.555 5.265 ;
      RECT 13.035 3.105 13.725 5.265 ;
      RECT 1.335 8.105 2.025 10.265 ;
      RECT 2.505 8.105 3.195 10.265 ;
      RECT 3.675 8.105 4.365 10.265 ;
      RECT 4.845 8.105 5.535 10.265 ;
      RECT 6.015 8.105 6.705 10.265 ;
      RECT 7.185 8.105 7.875 10.265 ;
      RECT 8.355 8.105 9.045 10.265 ;
      RECT 9.525 8.105 10.215 10.265 ;
      RECT 10.695 8.105 11.385 10.265 ;
      RECT 11.865 8.105 12.555 10.265 ;
      RECT 13.035 8.105 13.725 10.265 ;
      RECT 0.125 0.125 15.835 0.535 ;
      RECT 0.125 0.535 0.535 12.835 ;
      RECT 15.425 0.535 15.835 12.835 ;
      RECT 0.125 12.835 15.835 13.245 ;
    LAYER met1 ;
      RECT 2.555 2.035 3.145 5.235 ;
      RECT 3.725 1.135 4.315 5.235 ;
      RECT 4.895 2.035 5.485 5.235 ;
      RECT 6.065 1.135 6.655 5.235 ;
      RECT 7.235 1.135 7.825 5.235 ;
      RECT 8.405 2.035 8.995 5.235 ;
      RECT 9.575 2.035 10.165 5.235 ;
      RECT 10.745 1.135 11.335 5.235 ;
      RECT 11.915 2.035 12.505 5.235 ;
      RECT 1.385 3.135 1.975 10.235 ;
      RECT 13.085 3.135 13.675 10.235 ;
      RECT 2.555 8.135 3.145 11.335 ;
      RECT 4.895 8.135 5.485 11.335 ;
      RECT 8.405 8.135 8.995 11.335 ;
      RECT 9.575 8.135 10.165 11.335 ;
      RECT 11.915 8.135 12.505 11.335 ;
      RECT 3.725 8.135 4.315 12.235 ;
      RECT 6.065 8.135 6.655 12.235 ;
      RECT 7.235 8.135 7.825 12.235 ;
      RECT 10.745 8.135 11.335 12.235 ;
    LAYER met3 ;
      RECT 14.325 1.135 14.825 11.335 ;
  END
END res_w0p69_l3_babaabbab_parallel

END LIBRARY
