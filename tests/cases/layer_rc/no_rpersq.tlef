# no_rpersq.tlef  As minimal.tlef, with no sheet resistance on met3
VERSION 5.7 ;

LAYER li1
  TYPE ROUTING ;
  WIDTH 0.2 ;           # minimum width
  EDGECAPACITANCE 2.0E-5 ;
  CAPACITANCE CPERSQDIST 1.0E-5 ;
  RESISTANCE RPERSQ 0.1 ;
END li1

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.2 ;           # minimum width
  EDGECAPACITANCE 2.0E-5 ;
  CAPACITANCE CPERSQDIST 1.0E-5 ;
  RESISTANCE RPERSQ 0.1 ;
END met1

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.2 ;           # minimum width
  EDGECAPACITANCE 2.0E-5 ;
  CAPACITANCE CPERSQDIST 1.0E-5 ;
  RESISTANCE RPERSQ 0.1 ;
END met2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.2 ;           # minimum width
  EDGECAPACITANCE 2.0E-5 ;
  CAPACITANCE CPERSQDIST 1.0E-5 ;
END met3

LAYER met4
  TYPE ROUTING ;
  WIDTH 0.2 ;           # minimum width
  EDGECAPACITANCE 2.0E-5 ;
  CAPACITANCE CPERSQDIST 1.0E-5 ;
  RESISTANCE RPERSQ 0.1 ;
END met4

LAYER met5
  TYPE ROUTING ;
  WIDTH 0.2 ;           # minimum width
  EDGECAPACITANCE 2.0E-5 ;
  CAPACITANCE CPERSQDIST 1.0E-5 ;
  RESISTANCE RPERSQ 0.1 ;
END met5

LAYER mcon
  TYPE CUT ;
  WIDTH 0.15 ;
  RESISTANCE 2.0 ;
END mcon

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  RESISTANCE 2.0 ;
END via

LAYER via2
  TYPE CUT ;
  WIDTH 0.15 ;
  RESISTANCE 2.0 ;
END via2

LAYER via3
  TYPE CUT ;
  WIDTH 0.15 ;
  RESISTANCE 2.0 ;
END via3

LAYER via4
  TYPE CUT ;
  WIDTH 0.15 ;
  RESISTANCE 2.0 ;
END via4

END LIBRARY
