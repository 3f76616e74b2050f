VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_nor2_1
  CLASS CORE ;
  FOREIGN scrl_nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.495 1.765 1.835 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.220 0.415 2.105 ;
    END
  END Y
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 3.360 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 3.360 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 3.360 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 3.360 0.300 ;
    END
  END VSUB
  OBS
      LAYER li1 ;
        RECT 0.245 0.415 1.805 0.585 ;
        RECT 1.805 0.415 1.975 1.220 ;
        RECT 0.245 0.585 0.415 1.220 ;
        RECT 1.025 0.755 1.195 1.220 ;
        RECT 2.585 0.890 2.755 3.285 ;
        RECT 0.245 2.105 0.415 3.115 ;
        RECT 1.025 2.105 1.195 3.285 ;
        RECT 1.805 2.105 1.975 3.115 ;
        RECT 1.025 3.285 2.755 3.455 ;
      LAYER met1 ;
        RECT 0.950 0.790 1.270 1.060 ;
        RECT 1.730 2.640 2.050 2.910 ;
  END
END scrl_nor2_1

END LIBRARY
