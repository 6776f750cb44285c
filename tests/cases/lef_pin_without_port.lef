VERSION 5.7 ;
MACRO m
  CLASS BLOCK ;
  SIZE 2 BY 2 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1 1 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
  END B
END m
END LIBRARY
