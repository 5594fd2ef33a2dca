VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# Fixture of the sign-off LEF tests (written for them, not generated): one
# macro whose two met1 pins lie exactly on the labelled shapes that the tests
# draw in a run folder (tests/signoff_standin.rs, pins_gds).
MACRO so_pins
  CLASS CORE ;
  FOREIGN so_pins ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.100 0.200 0.480 0.540 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.900 0.200 1.240 2.000 ;
    END
  END X
END so_pins
END LIBRARY
