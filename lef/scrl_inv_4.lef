VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_inv_4
  CLASS CORE ;
  FOREIGN scrl_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unitscrl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.495 0.835 1.835 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.890 2.785 3.115 ;
    END
  END Y
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 3.840 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 3.840 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 3.840 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 3.840 0.300 ;
    END
  END VSUB
  OBS
      LAYER li1 ;
        RECT 0.275 0.755 0.445 1.220 ;
        RECT 1.835 0.755 2.005 1.220 ;
        RECT 3.395 0.755 3.565 1.220 ;
        RECT 1.055 0.890 1.225 3.285 ;
        RECT 0.275 2.105 0.445 3.115 ;
        RECT 1.835 2.105 2.005 3.115 ;
        RECT 3.395 2.105 3.565 3.115 ;
        RECT 2.615 3.115 2.785 3.455 ;
        RECT 1.055 3.285 2.615 3.455 ;
      LAYER met1 ;
        RECT 0.200 0.790 0.520 1.060 ;
        RECT 1.760 0.790 2.080 1.060 ;
        RECT 3.320 0.790 3.640 1.060 ;
        RECT 0.200 2.640 0.520 2.910 ;
        RECT 1.760 2.640 2.080 2.910 ;
        RECT 3.320 2.640 3.640 2.910 ;
  END
END scrl_inv_4

END LIBRARY
