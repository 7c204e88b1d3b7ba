VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wo_case_pin
  CLASS CORE ;
  FOREIGN wo_case_pin ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE WoSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.835 0.865 3.045 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.225 1.440 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 1.440 0.135 ;
    END
  END VSS
END wo_case_pin
END LIBRARY
