VERSION 5.7 ;
MACRO m
  CLASS BLOCK ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1 1 ;
    END
  END A
END m
END LIBRARY
