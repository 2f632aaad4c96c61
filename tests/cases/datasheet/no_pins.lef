# the block of edges.lef without its PIN sections
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO other
  CLASS BLOCK ;
  SIZE 5.000 BY 5.000 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END A
END other
MACRO edges
  CLASS BLOCK ;
  FOREIGN edges ;
  ORIGIN 0.000 1.000 ;
  SIZE 20.000 BY 10.000 ;
  OBS
      LAYER met1 ;
        RECT 0.000 -1.000 20.000 9.000 ;
  END
END edges
END LIBRARY
