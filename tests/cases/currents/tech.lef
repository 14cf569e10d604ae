# A cut-down technology LEF for the current table's tests, in the kit's format (figures typed in).
PROPERTYDEFINITIONS
  LAYER contactLimit INTEGER ;
END PROPERTYDEFINITIONS

LAYER Metal1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.135 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  DCCURRENTDENSITY AVERAGE 2 ; #mA/um
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal3
