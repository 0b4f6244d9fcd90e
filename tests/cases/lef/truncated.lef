VERSION 5.7 ;
MACRO pad_cell
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  SITE ogslice_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.725 0.345 3.155 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 0.140 2.580 0.340 3.300 ;
    END
