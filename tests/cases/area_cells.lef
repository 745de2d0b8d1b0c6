# made-up LEF for the pllmeas area tests, one cell of known size
VERSION 5.8 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sg13g2_made_up_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.0 0.8 1.5 ;
    END
  END A
END sg13g2_made_up_2

END LIBRARY
