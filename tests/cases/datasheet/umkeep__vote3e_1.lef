# hand-made SIZE for a datasheet test, 30 sites, so 3.75 times the area of maj3_1
MACRO umkeep__vote3e_1
  SIZE 13.800 BY 2.720 ;
END umkeep__vote3e_1
