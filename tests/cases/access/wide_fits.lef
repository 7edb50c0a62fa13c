# Test case of the Via1 landing check: a 0.29 by 0.21 um pad on the crossing at 0.72, 1.68
VERSION 5.7 ;
MACRO access_case
  CLASS CORE ;
  SIZE 1.44 BY 5.46 ;
  SITE WdSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.575 0.865 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.22 1.44 5.7 ;
    END
  END VDD
END access_case
END LIBRARY
