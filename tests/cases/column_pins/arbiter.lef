# arbiter.lef  Seven-site arbiter, T on sites 1 and 2
VERSION 5.7 ;
MACRO case_arbiter
  CLASS CORE ;
  SIZE 3.360 BY 4.070 ;
  SITE fev_site ;
  PIN T
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.635 2.320 1.285 2.490 ;
    END
  END T
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 2.075 2.320 2.725 2.490 ;
    END
  END B
END case_arbiter
END LIBRARY
