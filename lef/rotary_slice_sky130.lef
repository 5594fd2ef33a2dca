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
                RECT 0.365 0.3 1.335 0.72 ;
        END
    END VGND
    OBS
        LAYER li1 ;
            RECT 0.425 0.345 0.595 0.675 ;
            RECT 1.105 0.345 1.275 0.675 ;
            RECT 1.105 0.03 1.275 0.675 ;
            RECT 1.785 0.345 1.955 0.675 ;
            RECT 0.425 5.975 0.595 6.305 ;
            RECT 1.105 5.975 1.275 6.305 ;
            RECT 1.105 5.975 1.275 6.715 ;
            RECT 1.785 5.975 1.955 6.305 ;
            RECT 0.425 0.345 0.595 1.955 ;
            RECT 1.785 0.345 1.955 5.015 ;
            RECT 0.425 1.785 0.595 6.305 ;
            RECT 1.785 4.845 1.955 6.305 ;
            RECT 0.765 4.765 0.935 5.095 ;
            RECT 1.445 5.445 1.615 5.775 ;
            RECT 0.765 2.385 0.935 2.715 ;
            RECT 1.445 1.365 1.615 1.695 ;
            RECT 0.425 5.525 1.615 5.695 ;
            RECT 0.765 4.845 1.955 5.015 ;
        LAYER met1 ;
            RECT 0 1.46 1.675 1.6 ;
            RECT 0 2.48 0.995 2.62 ;
            RECT 0.365 1.8 2.38 1.94 ;
            RECT 1.725 2.48 2.38 2.62 ;
            RECT 1.385 1.415 1.675 1.645 ;
            RECT 0.705 2.435 0.995 2.665 ;
            RECT 0.365 1.755 0.655 1.985 ;
            RECT 1.725 2.435 2.015 2.665 ;
    END
END rs_ecrl_buf_1
MACRO rs_ecrl_and2_1
    CLASS CORE  ;
    FOREIGN rs_ecrl_and2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.74 BY 8.16 ;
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
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 2.82 0.17 3.3 ;
        END
    END B
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 3.5 0.17 3.98 ;
        END
    END B_N
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 3.57 1.46 3.74 1.94 ;
        END
    END X
    PIN X_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 3.57 2.14 3.74 2.62 ;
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
                RECT 0 5.75 3.74 7.99 ;
        END
    END VPB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 0.03 3.74 0.31 ;
            LAYER pwell ;
                RECT 1.725 0.3 2.695 0.72 ;
        END
    END VGND
    OBS
        LAYER li1 ;
            RECT 0.425 0.345 0.595 0.675 ;
            RECT 1.785 0.345 1.955 0.675 ;
            RECT 1.785 0.03 1.955 0.675 ;
            RECT 2.465 0.345 2.635 0.675 ;
            RECT 3.145 0.345 3.315 0.675 ;
            RECT 3.145 0.03 3.315 0.675 ;
            RECT 0.425 5.975 0.595 6.305 ;
            RECT 1.105 5.975 1.275 6.305 ;
            RECT 1.105 5.975 1.275 6.715 ;
            RECT 1.785 5.975 1.955 6.305 ;
            RECT 0.425 0.345 0.595 5.015 ;
            RECT 2.465 0.345 2.635 5.695 ;
            RECT 0.425 5.525 0.595 6.305 ;
            RECT 1.785 4.845 1.955 6.305 ;
            RECT 0.765 4.765 0.935 5.095 ;
            RECT 1.445 5.445 1.615 5.775 ;
            RECT 2.125 2.045 2.295 2.375 ;
            RECT 2.805 3.405 2.975 3.735 ;
            RECT 0.765 1.365 0.935 1.695 ;
            RECT 1.445 2.725 1.615 3.055 ;
            RECT 0.425 4.845 1.955 5.015 ;
        LAYER met1 ;
            RECT 0 1.46 0.995 1.6 ;
            RECT 0 2.14 2.355 2.28 ;
            RECT 0 2.82 1.675 2.96 ;
            RECT 0 3.5 3.035 3.64 ;
            RECT 0.365 5.54 2.695 5.68 ;
            RECT 2.405 1.46 3.74 1.6 ;
            RECT 0.365 2.48 3.74 2.62 ;
            RECT 0.705 1.415 0.995 1.645 ;
            RECT 2.065 2.095 2.355 2.325 ;
            RECT 1.385 2.775 1.675 3.005 ;
            RECT 2.745 3.455 3.035 3.685 ;
            RECT 0.365 5.495 0.655 5.725 ;
            RECT 1.385 5.495 1.675 5.725 ;
            RECT 2.405 1.415 2.695 1.645 ;
            RECT 2.405 5.495 2.695 5.725 ;
            RECT 0.365 2.435 0.655 2.665 ;
    END
END rs_ecrl_and2_1
MACRO rs_ecrl_or2_1
    CLASS CORE  ;
    FOREIGN rs_ecrl_or2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.74 BY 8.16 ;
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
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 2.82 0.17 3.3 ;
        END
    END B
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 3.5 0.17 3.98 ;
        END
    END B_N
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 3.57 1.46 3.74 1.94 ;
        END
    END X
    PIN X_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 3.57 2.14 3.74 2.62 ;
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
                RECT 0 5.75 3.74 7.99 ;
        END
    END VPB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 0.03 3.74 0.31 ;
            LAYER pwell ;
                RECT 1.045 0.3 2.015 0.72 ;
        END
    END VGND
    OBS
        LAYER li1 ;
            RECT 0.425 0.345 0.595 0.675 ;
            RECT 1.785 0.345 1.955 0.675 ;
            RECT 1.785 0.03 1.955 0.675 ;
            RECT 2.465 0.345 2.635 0.675 ;
            RECT 3.145 0.345 3.315 0.675 ;
            RECT 3.145 0.03 3.315 0.675 ;
            RECT 0.425 5.975 0.595 6.305 ;
            RECT 1.105 5.975 1.275 6.305 ;
            RECT 1.105 5.975 1.275 6.715 ;
            RECT 1.785 5.975 1.955 6.305 ;
            RECT 0.425 0.345 0.595 5.695 ;
            RECT 2.465 0.345 2.635 2.635 ;
            RECT 0.425 5.525 0.595 6.305 ;
            RECT 1.785 2.465 1.955 6.305 ;
            RECT 0.765 4.765 0.935 5.095 ;
            RECT 1.445 5.445 1.615 5.775 ;
            RECT 0.765 2.385 0.935 2.715 ;
            RECT 1.445 3.745 1.615 4.075 ;
            RECT 2.125 1.365 2.295 1.695 ;
            RECT 2.805 3.065 2.975 3.395 ;
            RECT 0.425 5.525 1.615 5.695 ;
            RECT 0.765 4.845 1.955 5.015 ;
        LAYER met1 ;
            RECT 0 1.46 2.355 1.6 ;
            RECT 0 2.48 0.995 2.62 ;
            RECT 0 3.16 3.035 3.3 ;
            RECT 0 3.84 1.675 3.98 ;
            RECT 0.365 1.8 3.74 1.94 ;
            RECT 1.725 2.48 3.74 2.62 ;
            RECT 2.065 1.415 2.355 1.645 ;
            RECT 0.705 2.435 0.995 2.665 ;
            RECT 2.745 3.115 3.035 3.345 ;
            RECT 1.385 3.795 1.675 4.025 ;
            RECT 0.365 1.755 0.655 1.985 ;
            RECT 1.725 2.435 2.015 2.665 ;
            RECT 2.405 2.435 2.695 2.665 ;
    END
END rs_ecrl_or2_1
END LIBRARY

