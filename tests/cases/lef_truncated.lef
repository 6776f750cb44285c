MACRO m
 SIZE 1 BY 1 ;
 PIN A
