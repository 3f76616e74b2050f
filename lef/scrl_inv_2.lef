VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_inv_2
  CLASS CORE ;
  FOREIGN scrl_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unitscrl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.495 0.895 1.835 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.890 1.285 3.115 ;
    END
  END Y
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 2.400 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 2.400 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 2.400 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 2.400 0.300 ;
    END
  END VSUB
  OBS
      LAYER li1 ;
        RECT 0.335 0.755 0.505 1.220 ;
        RECT 1.895 0.755 2.065 1.220 ;
        RECT 0.335 2.105 0.505 3.115 ;
        RECT 1.895 2.105 2.065 3.115 ;
      LAYER met1 ;
        RECT 0.260 0.790 0.580 1.060 ;
        RECT 1.820 0.790 2.140 1.060 ;
        RECT 0.260 2.640 0.580 2.910 ;
        RECT 1.820 2.640 2.140 2.910 ;
  END
END scrl_inv_2

END LIBRARY
