VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_pin
  CLASS BLOCK ;
  FOREIGN two_pin 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4 BY 2.5 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.2 0.2 0.5 2.3 ;
    END
  END a
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 4 0.3 ;
        RECT 0 2.2 4 2.5 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 1 0.8 3.5 1.7 ;
    LAYER Metal3 ;
      RECT 0.2 1 3.8 1.3 ;
  END
END two_pin

END LIBRARY
