# switch.lef  Five-site switch with its stage pins on sites 0 and 1
VERSION 5.7 ;
MACRO case_switch
  CLASS CORE ;
  SIZE 2.400 BY 4.070 ;
  SITE fev_site ;
  PIN IT
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.155 2.320 0.805 2.490 ;
    END
  END IT
  PIN OT
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.840 0.805 1.010 ;
    END
  END OT
  PIN IB
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.595 2.320 2.245 2.490 ;
    END
  END IB
  PIN OB
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 2.245 1.010 ;
    END
  END OB
  PIN C
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.500 1.285 2.000 ;
    END
  END C
  OBS
      LAYER met1 ;
        RECT 0.000 3.500 2.400 3.600 ;
  END
END case_switch
END LIBRARY
