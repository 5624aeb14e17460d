VERSION 5.7 ;
MACRO og_case
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.570 0.750 1.830 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.185 0.860 2.000 1.060 ;
        RECT 0.185 2.535 2.000 2.735 ;
  END
END og_case
END LIBRARY
