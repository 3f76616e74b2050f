VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_aoi22_1
  CLASS CORE ;
  FOREIGN scrl_aoi22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unitscrl ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.620 1.495 8.005 1.835 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.280 3.380 5.605 3.720 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.380 3.380 1.765 3.720 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 3.380 4.670 3.720 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.495 4.280 1.835 ;
    END
  END Y
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 8.640 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 8.640 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 8.640 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 8.640 0.300 ;
    END
  END VSUB
  OBS
      LAYER li1 ;
        RECT 0.210 0.415 2.940 0.585 ;
        RECT 2.940 0.415 3.110 1.765 ;
        RECT 4.110 0.415 7.230 0.585 ;
        RECT 7.230 0.415 7.400 3.115 ;
        RECT 0.210 0.585 0.380 1.220 ;
        RECT 4.110 0.585 4.280 1.220 ;
        RECT 1.770 0.755 1.940 1.220 ;
        RECT 4.890 0.755 5.060 1.220 ;
        RECT 2.160 0.840 2.355 1.835 ;
        RECT 4.475 0.840 4.645 1.765 ;
        RECT 0.990 0.890 1.160 1.390 ;
        RECT 2.550 0.890 2.720 1.900 ;
        RECT 3.330 0.890 3.500 1.560 ;
        RECT 5.670 0.890 5.840 1.560 ;
        RECT 0.210 1.390 1.770 1.560 ;
        RECT 1.770 1.390 1.940 3.115 ;
        RECT 3.500 1.390 4.280 1.495 ;
        RECT 5.840 1.390 6.620 1.560 ;
        RECT 3.500 1.495 3.995 1.560 ;
        RECT 0.210 1.560 0.380 3.115 ;
        RECT 6.450 1.560 6.620 3.115 ;
        RECT 0.990 1.730 1.160 3.115 ;
        RECT 2.940 1.765 3.500 1.935 ;
        RECT 4.475 1.765 5.280 1.935 ;
        RECT 5.280 1.765 5.450 3.380 ;
        RECT 4.110 1.835 4.280 3.115 ;
        RECT 3.330 1.935 3.500 3.115 ;
        RECT 2.550 2.105 2.720 3.115 ;
        RECT 4.890 2.105 5.060 3.115 ;
        RECT 5.670 2.105 5.840 3.115 ;
        RECT 8.010 2.105 8.180 3.115 ;
        RECT 0.600 2.690 0.770 3.720 ;
        RECT 2.135 2.690 2.305 3.635 ;
        RECT 2.305 3.465 4.475 3.635 ;
      LAYER met1 ;
        RECT 2.155 0.780 4.675 1.070 ;
        RECT 1.695 0.790 2.015 1.060 ;
        RECT 4.815 0.790 5.135 1.060 ;
        RECT 0.960 1.670 2.750 1.960 ;
        RECT 0.570 2.630 2.335 2.920 ;
        RECT 2.475 2.640 2.795 2.910 ;
        RECT 3.255 2.640 5.135 2.910 ;
        RECT 5.595 2.640 5.915 2.910 ;
        RECT 6.375 2.640 8.255 2.910 ;
  END
END scrl_aoi22_1

END LIBRARY
