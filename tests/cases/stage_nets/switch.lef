# switch.lef  Size of fev_pufsw_1 only, for the stage-net tests
MACRO fev_pufsw_1
  CLASS CORE ;
  SIZE 10.080 BY 4.070 ;
END fev_pufsw_1
