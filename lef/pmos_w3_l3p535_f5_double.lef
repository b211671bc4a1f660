# pmos_w3_l3p535_f5_double, written by tritile from its description
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_w3_l3p535_f5_double
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pmos_w3_l3p535_f5_double 0 0 ;
  SIZE 35.065 BY 9.890 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.375 5.175 32.690 6.175 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.625 2.375 25.435 3.275 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.375 3.675 32.690 4.675 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.365 1.365 33.700 1.775 ;
      LAYER met1 ;
        RECT 1.365 8.115 33.700 8.525 ;
      LAYER met1 ;
        RECT 1.365 1.775 1.775 8.115 ;
      LAYER met1 ;
        RECT 33.290 1.775 33.700 8.115 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 34.940 0.535 ;
      LAYER met1 ;
        RECT 0.125 9.355 34.940 9.765 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 9.355 ;
      LAYER met1 ;
        RECT 34.530 0.535 34.940 9.355 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT 9.795 2.945 25.265 3.275 ;
      RECT 4.060 2.945 6.140 3.275 ;
      RECT 4.060 3.275 4.230 6.595 ;
      RECT 7.885 3.555 8.055 6.595 ;
      RECT 11.710 3.555 11.880 6.595 ;
      RECT 15.535 3.555 15.705 6.595 ;
      RECT 19.360 3.555 19.530 6.595 ;
      RECT 23.185 3.555 23.355 6.595 ;
      RECT 27.010 3.555 27.180 6.595 ;
      RECT 28.920 2.945 31.005 3.275 ;
      RECT 30.835 3.275 31.005 6.595 ;
      RECT 1.365 1.365 33.700 1.775 ;
      RECT 1.365 1.775 1.775 6.975 ;
      RECT 33.290 1.775 33.700 6.975 ;
      RECT 1.365 6.975 33.700 7.385 ;
      RECT 1.365 7.385 1.775 8.115 ;
      RECT 33.290 7.385 33.700 8.115 ;
      RECT 1.365 8.115 33.700 8.525 ;
      RECT 0.125 0.125 34.940 0.535 ;
      RECT 0.125 0.535 0.535 9.355 ;
      RECT 34.530 0.535 34.940 9.355 ;
      RECT 0.125 9.355 34.940 9.765 ;
    LAYER met1 ;
      RECT 9.625 2.375 25.435 3.275 ;
      RECT 2.375 3.575 5.915 6.575 ;
      RECT 6.200 3.575 9.740 6.575 ;
      RECT 10.025 3.575 13.565 6.575 ;
      RECT 13.850 3.575 17.390 6.575 ;
      RECT 17.675 3.575 21.215 6.575 ;
      RECT 21.500 3.575 25.040 6.575 ;
      RECT 25.325 3.575 28.865 6.575 ;
      RECT 29.150 3.575 32.690 6.575 ;
    LAYER met2 ;
      RECT 9.625 2.375 25.435 3.275 ;
      RECT 2.375 3.575 5.915 6.575 ;
      RECT 6.200 3.575 9.740 6.575 ;
      RECT 10.025 3.575 13.565 6.575 ;
      RECT 13.850 3.575 17.390 6.575 ;
      RECT 17.675 3.575 21.215 6.575 ;
      RECT 21.500 3.575 25.040 6.575 ;
      RECT 25.325 3.575 28.865 6.575 ;
      RECT 29.150 3.575 32.690 6.575 ;
    LAYER met3 ;
      RECT 2.375 3.675 32.690 4.675 ;
      RECT 2.375 5.175 32.690 6.175 ;
  END
END pmos_w3_l3p535_f5_double

END LIBRARY
