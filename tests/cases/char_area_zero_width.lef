VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO spine_inv_unit
  CLASS BLOCK ;
  FOREIGN spine_inv_unit ;
  ORIGIN 0.000 0.240 ;
  SIZE 0.000 BY 3.200 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.300 0.600 2.420 ;
    END
  END A
END spine_inv_unit
END LIBRARY
