VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_oai21_1
  CLASS CORE ;
  FOREIGN scrl_oai21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unitscrl ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.380 3.380 1.765 3.720 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 3.380 0.805 3.720 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 3.380 2.245 3.720 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.770 1.495 2.245 1.835 ;
    END
  END Y
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 4.800 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 4.800 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 4.800 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 4.800 0.300 ;
    END
  END VSUB
  OBS
      LAYER li1 ;
        RECT 0.210 0.415 4.110 0.585 ;
        RECT 4.110 0.415 4.280 3.115 ;
        RECT 0.210 0.585 0.380 1.765 ;
        RECT 0.990 0.755 1.160 1.220 ;
        RECT 2.550 0.755 2.720 1.765 ;
        RECT 3.330 0.755 3.500 1.220 ;
        RECT 1.770 0.890 1.940 1.495 ;
        RECT 0.210 1.765 0.990 1.935 ;
        RECT 0.990 1.765 1.160 3.115 ;
        RECT 2.550 1.765 3.330 1.935 ;
        RECT 3.330 1.765 3.500 3.115 ;
        RECT 1.770 1.835 1.940 3.115 ;
        RECT 0.210 2.105 0.380 3.115 ;
        RECT 2.550 2.105 2.720 3.115 ;
      LAYER met1 ;
        RECT 0.915 0.790 2.795 1.060 ;
        RECT 3.255 0.790 3.575 1.060 ;
        RECT 0.135 2.640 0.455 2.910 ;
        RECT 2.475 2.640 2.795 2.910 ;
  END
END scrl_oai21_1

END LIBRARY
