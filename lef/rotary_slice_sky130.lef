VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE rs_slice
    CLASS CORE ;
    SIZE 0.34 BY 8.16 ;
END rs_slice
MACRO rs_tap_1
    CLASS CORE WELLTAP ;
    FOREIGN rs_tap_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.02 BY 8.16 ;
    SITE rs_slice ;
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 6.22 1.02 6.36 ;
        END
    END VPB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 0.03 1.02 0.31 ;
        END
    END VGND
    OBS
        LAYER li1 ;
            RECT 0.425 0.03 0.595 0.675 ;
            RECT 0.425 6.125 0.595 6.455 ;
        LAYER met1 ;
            RECT 0.35 6.16 0.67 6.42 ;
    END
END rs_tap_1
MACRO rs_ecrl_buf_1
    CLASS CORE  ;
    FOREIGN rs_ecrl_buf_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.38 BY 8.16 ;
    SITE rs_slice ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 1.46 0.17 1.94 ;
        END
    END A
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 0.17 2.62 ;
        END
    END A_N
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.21 1.46 2.38 1.94 ;
        END
    END X
    PIN X_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.21 2.14 2.38 2.62 ;
        END
    END X_N
    PIN PC
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER met1 ;
                RECT 1.03 6.5 1.35 7.78 ;
        END
    END PC
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 5.75 2.38 7.99 ;
        END
    END VPB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 0.03 2.38 0.31 ;
            LAYER pwell ;
                RECT 0.365 0.3 2.015 0.72 ;
        END
    END VGND
    OBS
        LAYER li1 ;
            RECT 0.425 0.345 0.595 0.675 ;
            RECT 1.105 0.345 1.275 0.675 ;
            RECT 1.785 0.345 1.955 0.675 ;
            RECT 0.425 5.975 0.595 6.305 ;
            RECT 1.105 5.975 1.275 6.305 ;
            RECT 1.785 5.975 1.955 6.305 ;
            RECT 1.105 0.03 1.275 0.675 ;
            RECT 1.105 5.975 1.275 6.715 ;
            RECT 0.425 0.665 0.595 5.985 ;
            RECT 1.785 0.665 1.955 5.985 ;
            RECT 0.765 2.725 0.935 3.055 ;
            RECT 1.445 3.405 1.615 3.735 ;
            RECT 0.765 2.045 0.935 2.375 ;
            RECT 1.445 1.705 1.615 2.035 ;
            RECT 0.425 3.485 1.615 3.655 ;
            RECT 0.765 2.805 1.955 2.975 ;
        LAYER met1 ;
            RECT 0.705 2.095 0.995 2.325 ;
            RECT 1.385 1.755 1.675 1.985 ;
            RECT 0 1.8 1.675 1.94 ;
            RECT 0 2.14 0.995 2.28 ;
            RECT 0.365 1.46 2.38 1.6 ;
            RECT 1.725 2.48 2.38 2.62 ;
            RECT 0.365 1.415 0.655 1.645 ;
            RECT 1.725 2.435 2.015 2.665 ;
    END
END rs_ecrl_buf_1
END LIBRARY

