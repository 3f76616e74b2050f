VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_tie_1
  CLASS CORE ;
  FOREIGN scrl_tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unitscrl ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 2.105 0.415 3.115 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.840 0.415 1.220 ;
    END
  END LO
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 1.920 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 1.920 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 1.920 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 1.920 0.300 ;
    END
  END VSUB
  OBS
      LAYER li1 ;
        RECT 0.635 0.085 0.805 3.720 ;
        RECT 1.025 0.755 1.195 1.220 ;
        RECT 1.365 1.495 1.535 3.985 ;
        RECT 1.025 2.105 1.195 3.115 ;
      LAYER met1 ;
        RECT 0.950 0.790 1.270 1.060 ;
        RECT 0.950 2.640 1.270 2.910 ;
  END
END scrl_tie_1

END LIBRARY
