MACRO m
 SIZE 1 BY 1 ;
 PIN A
  PORT
   LAYER Metal1 ;
    RECT 0 0 1 ;
  END
 END A
END m
