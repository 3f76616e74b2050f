VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN scrl_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unitscrl ;
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 1.440 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 1.440 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 1.440 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 1.440 0.300 ;
    END
  END VSUB
  OBS
      LAYER li1 ;
        RECT 0.385 0.085 1.055 0.380 ;
        RECT 0.385 3.530 1.055 3.985 ;
  END
END scrl_tap_1

END LIBRARY
