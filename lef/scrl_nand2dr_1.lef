VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_nand2dr_1
  CLASS CORE ;
  FOREIGN scrl_nand2dr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unitscrl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.495 0.805 1.835 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.495 3.735 1.835 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.495 1.765 1.835 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.345 1.495 4.645 1.835 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.220 0.415 2.105 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 1.220 3.345 2.105 ;
    END
  END Y_N
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 6.240 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 6.240 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 6.240 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 6.240 0.300 ;
    END
  END VSUB
  OBS
      LAYER li1 ;
        RECT 1.025 0.415 2.755 0.585 ;
        RECT 3.175 0.415 4.735 0.585 ;
        RECT 4.735 0.415 4.905 1.220 ;
        RECT 1.025 0.585 1.195 1.220 ;
        RECT 2.585 0.585 2.755 3.115 ;
        RECT 3.175 0.585 3.345 1.220 ;
        RECT 1.805 0.755 1.975 1.220 ;
        RECT 3.955 0.755 4.125 1.220 ;
        RECT 0.245 0.890 0.415 1.220 ;
        RECT 5.515 0.890 5.685 3.285 ;
        RECT 0.245 2.105 0.415 3.285 ;
        RECT 1.025 2.105 1.195 3.115 ;
        RECT 1.805 2.105 1.975 3.455 ;
        RECT 3.175 2.105 3.345 3.115 ;
        RECT 3.955 2.105 4.125 3.285 ;
        RECT 4.735 2.105 4.905 3.115 ;
        RECT 0.245 3.285 1.805 3.455 ;
        RECT 3.955 3.285 5.685 3.455 ;
      LAYER met1 ;
        RECT 1.730 0.790 2.050 1.060 ;
        RECT 3.880 0.790 4.200 1.060 ;
        RECT 0.950 2.640 1.270 2.910 ;
        RECT 4.660 2.640 4.980 2.910 ;
  END
END scrl_nand2dr_1

END LIBRARY
