VERSION 5.7 ;
MACRO scrl_inv_1
  SIZE 1.440 BY 4.070 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.495 0.805 1.835 ;
    END
  END A
END scrl_inv_1
