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
        SHAPE ABUTMENT ;
    END
    PORT
      LAYER Metal2 ;
        RECT 0.140 2.580 0.340 3.300 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.630 1.440 3.930 ;
      LAYER Metal4 ;
        RECT 0.880 0.105 1.280 7.455 ;
    END
  END VDD
  OBS
      LAYER GatPoly ;
        RECT 0.500 2.000 0.630 3.000 ;
      LAYER Metal3 ;
        RECT 0.620 0.105 0.820 7.455 ;
  END
END pad_cell
END LIBRARY
