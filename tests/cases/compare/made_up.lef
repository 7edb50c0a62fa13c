# ============================================================================
# made_up.lef  Outline of the made-up cell
# ============================================================================

VERSION 5.7 ;

MACRO made_up_nor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 4.8 ;
END made_up_nor2

END LIBRARY
