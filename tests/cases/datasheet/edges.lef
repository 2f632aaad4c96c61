# block of 20 by 10 um with its origin moved down by 1 um, a pin on each edge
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
  PIN WEST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.000 1.000 4.300 ;
    END
  END WEST
  PIN EAST
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 18.500 2.000 20.000 3.000 ;
    END
  END EAST
  PIN SOUTH
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 5.000 -1.000 6.000 0.500 ;
    END
  END SOUTH
  PIN NORTH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 9.000 7.000 11.000 9.000 ;
      LAYER met4 ;
        RECT 12.000 8.500 13.000 9.000 ;
    END
  END NORTH
  PIN SPAN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 14.000 -1.000 15.000 9.000 ;
    END
  END SPAN
  PIN INNER
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.000 3.000 3.000 4.000 ;
    END
  END INNER
  OBS
      LAYER met1 ;
        RECT 0.000 -1.000 20.000 9.000 ;
  END
END edges
END LIBRARY
