VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO scrl_inv_1
  CLASS CORE ;
  FOREIGN scrl_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.890 1.285 3.115 ;
    END
  END Y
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
        RECT 0.245 0.755 0.415 1.220 ;
        RECT 0.245 2.105 0.415 3.115 ;
      LAYER met1 ;
        RECT 0.170 0.790 0.490 1.060 ;
        RECT 0.170 2.640 0.490 2.910 ;
  END
END scrl_inv_1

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

MACRO scrl_nand2_1
  CLASS CORE ;
  FOREIGN scrl_nand2_1 ;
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
        RECT 1.025 0.415 2.755 0.585 ;
        RECT 1.025 0.585 1.195 1.220 ;
        RECT 2.585 0.585 2.755 3.115 ;
        RECT 1.805 0.755 1.975 1.220 ;
        RECT 0.245 0.890 0.415 1.220 ;
        RECT 0.245 2.105 0.415 3.285 ;
        RECT 1.025 2.105 1.195 3.115 ;
        RECT 1.805 2.105 1.975 3.455 ;
        RECT 0.245 3.285 1.805 3.455 ;
      LAYER met1 ;
        RECT 1.730 0.790 2.050 1.060 ;
        RECT 0.950 2.640 1.270 2.910 ;
  END
END scrl_nand2_1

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

MACRO scrl_aoi21_1
  CLASS CORE ;
  FOREIGN scrl_aoi21_1 ;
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
        RECT 2.075 3.380 2.245 3.720 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.495 0.805 1.835 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.990 1.495 1.285 1.835 ;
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
        RECT 1.770 0.415 4.280 0.585 ;
        RECT 1.770 0.585 1.940 1.220 ;
        RECT 4.110 0.585 4.280 3.285 ;
        RECT 0.210 0.755 0.380 1.220 ;
        RECT 2.550 0.755 2.720 1.220 ;
        RECT 0.990 0.890 1.160 1.495 ;
        RECT 3.330 0.890 3.500 1.765 ;
        RECT 1.285 1.765 1.940 1.835 ;
        RECT 2.550 1.765 2.720 3.115 ;
        RECT 2.720 1.765 3.500 1.935 ;
        RECT 0.990 1.835 1.940 1.935 ;
        RECT 1.770 1.935 1.940 3.115 ;
        RECT 0.210 2.105 0.380 3.115 ;
        RECT 0.990 2.105 1.160 3.115 ;
        RECT 3.330 2.105 3.500 3.285 ;
        RECT 3.330 3.285 4.280 3.455 ;
      LAYER met1 ;
        RECT 0.135 0.790 0.455 1.060 ;
        RECT 2.475 0.790 2.795 1.060 ;
        RECT 0.135 2.640 0.455 2.910 ;
        RECT 0.915 2.640 2.795 2.910 ;
  END
END scrl_aoi21_1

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

MACRO scrl_fill_1
  CLASS CORE SPACER ;
  FOREIGN scrl_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unitscrl ;
  PIN PC_P
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.625 0.480 2.925 ;
    END
  END PC_P
  PIN PC_N
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.775 0.480 1.075 ;
    END
  END PC_N
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.770 0.480 4.370 ;
    END
  END VNW
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.300 0.480 0.300 ;
    END
  END VSUB
END scrl_fill_1

END LIBRARY
