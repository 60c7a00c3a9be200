# Made-up LEF of corvane_tiehi for the datasheet tests, with its size and pins only.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO corvane_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN corvane_tiehi 0 0 ;
  SIZE 0.96 BY 5.46 ;
  SYMMETRY X Y ;
  SITE CorvaneSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END corvane_tiehi

END LIBRARY
