# nmirror_w2_l1_f3_r3_2, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmirror_w2_l1_f3_r3_2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmirror_w2_l1_f3_r3_2 0 0 ;
  SIZE 14.890 BY 7.570 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 5.435 13.755 6.435 ;
    END
  END D
  PIN DS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 3.935 13.755 4.935 ;
    END
  END DS
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.320 1.135 11.570 2.035 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.135 2.435 13.755 3.435 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 14.765 0.535 ;
      LAYER met1 ;
        RECT 0.125 7.035 14.765 7.445 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 7.035 ;
      LAYER met1 ;
        RECT 14.355 0.535 14.765 7.035 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 3.490 1.705 11.400 2.035 ;
      RECT 1.555 1.705 2.370 2.035 ;
      RECT 1.555 2.035 1.725 4.355 ;
      RECT 2.845 2.315 3.015 4.355 ;
      RECT 4.135 2.315 4.305 4.355 ;
      RECT 5.425 2.315 5.595 4.355 ;
      RECT 6.715 2.315 6.885 4.355 ;
      RECT 8.005 2.315 8.175 4.355 ;
      RECT 9.295 2.315 9.465 4.355 ;
      RECT 10.585 2.315 10.755 4.355 ;
      RECT 11.875 2.315 12.045 4.355 ;
      RECT 12.520 1.705 13.335 2.035 ;
      RECT 13.165 2.035 13.335 4.355 ;
      RECT 0.125 0.125 14.765 0.535 ;
      RECT 0.125 0.535 0.535 4.735 ;
      RECT 14.355 0.535 14.765 4.735 ;
      RECT 0.125 4.735 14.765 5.145 ;
      RECT 0.125 5.145 0.535 7.035 ;
      RECT 14.355 5.145 14.765 7.035 ;
      RECT 0.125 7.035 14.765 7.445 ;
    LAYER met1 ;
      RECT 3.320 1.135 11.570 2.035 ;
      RECT 1.135 2.335 2.145 4.335 ;
      RECT 3.715 2.335 4.725 4.335 ;
      RECT 7.585 2.335 8.595 4.335 ;
      RECT 11.455 2.335 12.465 4.335 ;
      RECT 12.745 2.335 13.755 4.335 ;
      RECT 5.005 2.335 6.015 4.935 ;
      RECT 8.875 2.335 9.885 4.935 ;
      RECT 2.425 2.335 3.435 6.435 ;
      RECT 6.295 2.335 7.305 6.435 ;
      RECT 10.165 2.335 11.175 6.435 ;
    LAYER met2 ;
      RECT 3.320 1.135 11.570 2.035 ;
      RECT 1.135 2.335 2.145 4.335 ;
      RECT 3.715 2.335 4.725 4.335 ;
      RECT 7.585 2.335 8.595 4.335 ;
      RECT 11.455 2.335 12.465 4.335 ;
      RECT 12.745 2.335 13.755 4.335 ;
      RECT 5.005 2.335 6.015 4.935 ;
      RECT 8.875 2.335 9.885 4.935 ;
      RECT 2.425 2.335 3.435 6.435 ;
      RECT 6.295 2.335 7.305 6.435 ;
      RECT 10.165 2.335 11.175 6.435 ;
    LAYER met3 ;
      RECT 1.135 2.435 13.755 3.435 ;
      RECT 1.135 3.935 13.755 4.935 ;
      RECT 1.135 5.435 13.755 6.435 ;
  END
END nmirror_w2_l1_f3_r3_2

END LIBRARY
