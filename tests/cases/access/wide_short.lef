# Test case of the Via1 landing check: the same pad one grid step lower at its top
VERSION 5.7 ;
MACRO access_case
  CLASS CORE ;
  SIZE 1.44 BY 5.46 ;
  SITE WdSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.575 0.865 1.78 ;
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
