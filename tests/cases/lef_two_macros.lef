VERSION 5.7 ;
MACRO m
  CLASS BLOCK ;
  SIZE 2 BY 2 ;
END m
MACRO n
  CLASS BLOCK ;
  SIZE 2 BY 2 ;
END n
END LIBRARY
