VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE rs_slice
    CLASS CORE ;
    SIZE 0.34 BY 7.48 ;
END rs_slice
MACRO rs_tap_1
    CLASS CORE WELLTAP ;
    FOREIGN rs_tap_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.02 BY 7.48 ;
    SITE rs_slice ;
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 5.54 1.02 5.68 ;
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
            RECT 0.425 5.445 0.595 5.775 ;
        LAYER met1 ;
            RECT 0.35 5.48 0.67 5.74 ;
    END
END rs_tap_1
MACRO rs_ecrl_buf_1
    CLASS CORE  ;
    FOREIGN rs_ecrl_buf_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.38 BY 7.48 ;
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
                RECT 1.03 5.82 1.35 7.1 ;
        END
    END PC
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 5.07 2.38 7.31 ;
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
            RECT 0.425 5.295 0.595 5.625 ;
            RECT 1.105 5.295 1.275 5.625 ;
            RECT 1.105 5.295 1.275 6.035 ;
            RECT 1.785 5.295 1.955 5.625 ;
            RECT 0.425 0.345 0.595 1.955 ;
            RECT 1.785 0.345 1.955 2.635 ;
            RECT 0.425 1.785 0.595 5.625 ;
            RECT 1.785 2.465 1.955 5.625 ;
            RECT 0.765 4.085 0.935 4.415 ;
            RECT 1.445 4.765 1.615 5.095 ;
            RECT 0.765 2.385 0.935 2.715 ;
            RECT 1.445 1.365 1.615 1.695 ;
            RECT 0.425 4.845 1.615 5.015 ;
            RECT 0.765 4.165 1.955 4.335 ;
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
    SIZE 3.74 BY 7.48 ;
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
                RECT 1.03 5.82 1.35 7.1 ;
        END
    END PC
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 5.07 3.74 7.31 ;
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
            RECT 0.425 5.295 0.595 5.625 ;
            RECT 1.105 5.295 1.275 5.625 ;
            RECT 1.105 5.295 1.275 6.035 ;
            RECT 1.785 5.295 1.955 5.625 ;
            RECT 0.425 0.345 0.595 4.335 ;
            RECT 2.465 0.345 2.635 5.015 ;
            RECT 0.425 4.845 0.595 5.625 ;
            RECT 1.785 4.165 1.955 5.625 ;
            RECT 0.765 4.085 0.935 4.415 ;
            RECT 1.445 4.765 1.615 5.095 ;
            RECT 2.125 2.045 2.295 2.375 ;
            RECT 2.805 3.405 2.975 3.735 ;
            RECT 0.765 1.365 0.935 1.695 ;
            RECT 1.445 2.725 1.615 3.055 ;
            RECT 0.425 4.165 1.955 4.335 ;
        LAYER met1 ;
            RECT 0 1.46 0.995 1.6 ;
            RECT 0 2.14 2.355 2.28 ;
            RECT 0 2.82 1.675 2.96 ;
            RECT 0 3.5 3.035 3.64 ;
            RECT 0.365 4.86 2.695 5 ;
            RECT 2.405 1.46 3.74 1.6 ;
            RECT 0.365 2.48 3.74 2.62 ;
            RECT 0.705 1.415 0.995 1.645 ;
            RECT 2.065 2.095 2.355 2.325 ;
            RECT 1.385 2.775 1.675 3.005 ;
            RECT 2.745 3.455 3.035 3.685 ;
            RECT 0.365 4.815 0.655 5.045 ;
            RECT 1.385 4.815 1.675 5.045 ;
            RECT 2.405 1.415 2.695 1.645 ;
            RECT 2.405 4.815 2.695 5.045 ;
            RECT 0.365 2.435 0.655 2.665 ;
    END
END rs_ecrl_and2_1
MACRO rs_ecrl_or2_1
    CLASS CORE  ;
    FOREIGN rs_ecrl_or2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.74 BY 7.48 ;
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
                RECT 1.03 5.82 1.35 7.1 ;
        END
    END PC
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 5.07 3.74 7.31 ;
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
            RECT 0.425 5.295 0.595 5.625 ;
            RECT 1.105 5.295 1.275 5.625 ;
            RECT 1.105 5.295 1.275 6.035 ;
            RECT 1.785 5.295 1.955 5.625 ;
            RECT 0.425 0.345 0.595 1.955 ;
            RECT 2.465 0.345 2.635 2.295 ;
            RECT 0.425 1.785 0.595 5.625 ;
            RECT 1.785 2.125 1.955 5.625 ;
            RECT 0.765 4.085 0.935 4.415 ;
            RECT 1.445 4.765 1.615 5.095 ;
            RECT 0.765 2.385 0.935 2.715 ;
            RECT 1.445 3.405 1.615 3.735 ;
            RECT 2.125 1.365 2.295 1.695 ;
            RECT 2.805 2.725 2.975 3.055 ;
            RECT 0.425 4.845 1.615 5.015 ;
            RECT 0.765 4.165 1.955 4.335 ;
            RECT 1.785 2.125 2.635 2.295 ;
        LAYER met1 ;
            RECT 0 1.46 2.355 1.6 ;
            RECT 0 2.48 0.995 2.62 ;
            RECT 0 2.82 3.035 2.96 ;
            RECT 0 3.5 1.675 3.64 ;
            RECT 0.365 1.8 3.74 1.94 ;
            RECT 1.725 2.48 3.74 2.62 ;
            RECT 2.065 1.415 2.355 1.645 ;
            RECT 0.705 2.435 0.995 2.665 ;
            RECT 2.745 2.775 3.035 3.005 ;
            RECT 1.385 3.455 1.675 3.685 ;
            RECT 0.365 1.755 0.655 1.985 ;
            RECT 1.725 2.435 2.015 2.665 ;
    END
END rs_ecrl_or2_1
MACRO rs_ecrl_xor2_1
    CLASS CORE  ;
    FOREIGN rs_ecrl_xor2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.78 BY 7.48 ;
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
                RECT 5.61 1.46 5.78 1.94 ;
        END
    END X
    PIN X_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.61 2.14 5.78 2.62 ;
        END
    END X_N
    PIN PC
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER met1 ;
                RECT 4.43 5.82 4.75 7.1 ;
        END
    END PC
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 5.07 5.78 7.31 ;
        END
    END VPB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 0.03 5.78 0.31 ;
            LAYER pwell ;
                RECT 3.085 0.3 4.055 0.72 ;
        END
    END VGND
    OBS
        LAYER li1 ;
            RECT 0.425 0.345 0.595 0.675 ;
            RECT 1.105 0.345 1.275 0.675 ;
            RECT 1.785 0.345 1.955 0.675 ;
            RECT 2.465 0.345 2.635 0.675 ;
            RECT 3.145 0.345 3.315 0.675 ;
            RECT 3.825 0.345 3.995 0.675 ;
            RECT 3.825 0.03 3.995 0.675 ;
            RECT 4.505 0.345 4.675 0.675 ;
            RECT 3.825 5.295 3.995 5.625 ;
            RECT 4.505 5.295 4.675 5.625 ;
            RECT 4.505 5.295 4.675 6.035 ;
            RECT 5.185 5.295 5.355 5.625 ;
            RECT 0.425 0.345 0.595 4.335 ;
            RECT 1.105 0.345 1.275 5.015 ;
            RECT 1.785 0.345 1.955 2.975 ;
            RECT 2.465 0.345 2.635 4.675 ;
            RECT 3.145 0.345 3.315 4.335 ;
            RECT 4.505 0.345 4.675 2.975 ;
            RECT 3.825 2.465 3.995 5.625 ;
            RECT 5.185 1.445 5.355 5.625 ;
            RECT 4.845 3.065 5.015 3.395 ;
            RECT 4.165 4.765 4.335 5.095 ;
            RECT 0.765 1.365 0.935 1.695 ;
            RECT 1.445 2.045 1.615 2.375 ;
            RECT 2.125 1.365 2.295 1.695 ;
            RECT 2.805 2.045 2.975 2.375 ;
            RECT 3.485 3.065 3.655 3.395 ;
            RECT 4.165 3.745 4.335 4.075 ;
            RECT 4.165 4.845 5.355 5.015 ;
            RECT 2.465 4.505 3.995 4.675 ;
            RECT 3.825 3.145 5.015 3.315 ;
        LAYER met1 ;
            RECT 0 1.46 2.355 1.6 ;
            RECT 0 2.14 3.035 2.28 ;
            RECT 0 3.16 3.715 3.3 ;
            RECT 0 3.84 4.395 3.98 ;
            RECT 1.045 4.86 4.395 5 ;
            RECT 5.125 1.46 5.78 1.6 ;
            RECT 3.765 2.48 5.78 2.62 ;
            RECT 0.365 4.18 3.375 4.32 ;
            RECT 1.725 2.82 4.735 2.96 ;
            RECT 0.705 1.415 0.995 1.645 ;
            RECT 2.065 1.415 2.355 1.645 ;
            RECT 1.385 2.095 1.675 2.325 ;
            RECT 2.745 2.095 3.035 2.325 ;
            RECT 3.425 3.115 3.715 3.345 ;
            RECT 4.105 3.795 4.395 4.025 ;
            RECT 1.045 4.815 1.335 5.045 ;
            RECT 4.105 4.815 4.395 5.045 ;
            RECT 5.125 1.415 5.415 1.645 ;
            RECT 3.765 2.435 4.055 2.665 ;
            RECT 0.365 4.135 0.655 4.365 ;
            RECT 3.085 4.135 3.375 4.365 ;
            RECT 1.725 2.775 2.015 3.005 ;
            RECT 4.445 2.775 4.735 3.005 ;
    END
END rs_ecrl_xor2_1
MACRO rs_ecrl_fa_1
    CLASS CORE  ;
    FOREIGN rs_ecrl_fa_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 18.7 BY 7.48 ;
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
    PIN CI
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 4.18 0.17 4.66 ;
        END
    END CI
    PIN CI_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 4.86 0.17 5.34 ;
        END
    END CI_N
    PIN S
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 18.53 1.46 18.7 1.94 ;
        END
    END S
    PIN S_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 18.53 2.14 18.7 2.62 ;
        END
    END S_N
    PIN CO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 18.53 4.18 18.7 4.66 ;
        END
    END CO
    PIN CO_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 18.53 4.86 18.7 5.34 ;
        END
    END CO_N
    PIN PC
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER met1 ;
                RECT 15.31 5.82 17.67 7.1 ;
        END
    END PC
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 5.07 18.7 7.31 ;
        END
    END VPB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 0.03 18.7 0.31 ;
            LAYER pwell ;
                RECT 5.805 0.3 6.775 0.72 ;
        END
    END VGND
    OBS
        LAYER li1 ;
            RECT 0.425 0.345 0.595 0.675 ;
            RECT 1.105 0.345 1.275 0.675 ;
            RECT 1.785 0.345 1.955 0.675 ;
            RECT 2.465 0.345 2.635 0.675 ;
            RECT 3.145 0.345 3.315 0.675 ;
            RECT 3.825 0.345 3.995 0.675 ;
            RECT 4.505 0.345 4.675 0.675 ;
            RECT 5.185 0.345 5.355 0.675 ;
            RECT 5.865 0.345 6.035 0.675 ;
            RECT 6.545 0.345 6.715 0.675 ;
            RECT 6.545 0.03 6.715 0.675 ;
            RECT 7.905 0.345 8.075 0.675 ;
            RECT 8.585 0.345 8.755 0.675 ;
            RECT 9.265 0.345 9.435 0.675 ;
            RECT 9.945 0.345 10.115 0.675 ;
            RECT 9.945 0.03 10.115 0.675 ;
            RECT 10.625 0.345 10.795 0.675 ;
            RECT 11.305 0.345 11.475 0.675 ;
            RECT 12.665 0.345 12.835 0.675 ;
            RECT 12.665 0.03 12.835 0.675 ;
            RECT 13.345 0.345 13.515 0.675 ;
            RECT 14.025 0.345 14.195 0.675 ;
            RECT 14.025 0.03 14.195 0.675 ;
            RECT 14.705 0.345 14.875 0.675 ;
            RECT 14.705 5.295 14.875 5.625 ;
            RECT 15.385 5.295 15.555 5.625 ;
            RECT 15.385 5.295 15.555 6.035 ;
            RECT 16.065 5.295 16.235 5.625 ;
            RECT 16.745 5.295 16.915 5.625 ;
            RECT 17.425 5.295 17.595 5.625 ;
            RECT 17.425 5.295 17.595 6.035 ;
            RECT 18.105 5.295 18.275 5.625 ;
            RECT 0.425 0.345 0.595 2.295 ;
            RECT 1.105 0.345 1.275 4.675 ;
            RECT 1.785 0.345 1.955 1.615 ;
            RECT 2.465 0.345 2.635 5.015 ;
            RECT 3.145 0.345 3.315 3.655 ;
            RECT 3.825 0.345 3.995 4.675 ;
            RECT 4.505 0.345 4.675 4.675 ;
            RECT 5.185 0.345 5.355 5.015 ;
            RECT 5.865 0.345 6.035 2.295 ;
            RECT 7.905 0.345 8.075 2.975 ;
            RECT 8.585 0.345 8.755 4.335 ;
            RECT 9.265 0.345 9.435 1.955 ;
            RECT 10.625 0.345 10.795 1.955 ;
            RECT 11.305 0.345 11.475 2.295 ;
            RECT 13.345 0.345 13.515 4.335 ;
            RECT 14.705 0.345 14.875 1.615 ;
            RECT 14.705 1.785 14.875 5.625 ;
            RECT 16.065 2.465 16.235 5.625 ;
            RECT 16.745 2.125 16.915 5.625 ;
            RECT 18.105 2.805 18.275 5.625 ;
            RECT 15.045 4.425 15.215 4.755 ;
            RECT 15.725 1.705 15.895 2.035 ;
            RECT 17.085 2.725 17.255 3.055 ;
            RECT 17.765 2.045 17.935 2.375 ;
            RECT 4.165 1.705 4.335 2.035 ;
            RECT 4.845 2.385 5.015 2.715 ;
            RECT 2.805 1.705 2.975 2.035 ;
            RECT 3.485 2.385 3.655 2.715 ;
            RECT 2.125 3.065 2.295 3.395 ;
            RECT 5.525 3.745 5.695 4.075 ;
            RECT 0.765 2.725 0.935 3.055 ;
            RECT 1.445 3.745 1.615 4.075 ;
            RECT 6.205 4.085 6.375 4.415 ;
            RECT 14.365 4.765 14.535 5.095 ;
            RECT 7.565 1.705 7.735 2.035 ;
            RECT 6.885 3.065 7.055 3.395 ;
            RECT 8.245 4.085 8.415 4.415 ;
            RECT 13.685 1.705 13.855 2.035 ;
            RECT 13.005 3.065 13.175 3.395 ;
            RECT 11.645 2.385 11.815 2.715 ;
            RECT 12.325 3.745 12.495 4.075 ;
            RECT 10.965 4.765 11.135 5.095 ;
            RECT 10.285 2.385 10.455 2.715 ;
            RECT 9.605 3.745 9.775 4.075 ;
            RECT 10.285 2.465 11.815 2.635 ;
            RECT 6.205 4.165 8.415 4.335 ;
            RECT 16.745 2.125 17.935 2.295 ;
            RECT 17.085 2.805 18.275 2.975 ;
            RECT 14.705 1.785 15.895 1.955 ;
            RECT 15.045 4.505 16.235 4.675 ;
            RECT 9.265 1.785 10.795 1.955 ;
            RECT 9.265 1.445 10.795 1.615 ;
            RECT 2.465 4.845 5.355 5.015 ;
        LAYER met1 ;
            RECT 0 1.8 13.915 1.94 ;
            RECT 0 2.48 10.515 2.62 ;
            RECT 0 3.16 13.235 3.3 ;
            RECT 0 2.82 0.995 2.96 ;
            RECT 0 3.84 12.555 3.98 ;
            RECT 0 4.18 6.435 4.32 ;
            RECT 0 4.86 14.595 5 ;
            RECT 11.245 2.14 17.995 2.28 ;
            RECT 16.685 4.18 18.7 4.32 ;
            RECT 7.845 2.82 17.315 2.96 ;
            RECT 18.045 4.86 18.7 5 ;
            RECT 3.085 3.5 14.935 3.64 ;
            RECT 15.665 1.8 18.7 1.94 ;
            RECT 4.445 4.52 15.275 4.66 ;
            RECT 16.005 2.48 18.7 2.62 ;
            RECT 8.525 4.18 13.575 4.32 ;
            RECT 0.365 2.14 6.095 2.28 ;
            RECT 1.725 1.46 14.935 1.6 ;
            RECT 1.045 4.52 4.055 4.66 ;
            RECT 2.745 1.755 3.035 1.985 ;
            RECT 4.105 1.755 4.395 1.985 ;
            RECT 7.505 1.755 7.795 1.985 ;
            RECT 13.625 1.755 13.915 1.985 ;
            RECT 3.425 2.435 3.715 2.665 ;
            RECT 4.785 2.435 5.075 2.665 ;
            RECT 10.225 2.435 10.515 2.665 ;
            RECT 0.705 2.775 0.995 3.005 ;
            RECT 2.065 3.115 2.355 3.345 ;
            RECT 6.825 3.115 7.115 3.345 ;
            RECT 12.945 3.115 13.235 3.345 ;
            RECT 1.385 3.795 1.675 4.025 ;
            RECT 5.465 3.795 5.755 4.025 ;
            RECT 9.545 3.795 9.835 4.025 ;
            RECT 12.265 3.795 12.555 4.025 ;
            RECT 6.145 4.135 6.435 4.365 ;
            RECT 10.905 4.815 11.195 5.045 ;
            RECT 14.305 4.815 14.595 5.045 ;
            RECT 11.245 2.095 11.535 2.325 ;
            RECT 16.685 4.135 16.975 4.365 ;
            RECT 17.705 2.095 17.995 2.325 ;
            RECT 7.845 2.775 8.135 3.005 ;
            RECT 17.025 2.775 17.315 3.005 ;
            RECT 18.045 4.815 18.335 5.045 ;
            RECT 3.085 3.455 3.375 3.685 ;
            RECT 14.645 3.455 14.935 3.685 ;
            RECT 15.665 1.755 15.955 1.985 ;
            RECT 4.445 4.475 4.735 4.705 ;
            RECT 14.985 4.475 15.275 4.705 ;
            RECT 16.005 2.435 16.295 2.665 ;
            RECT 8.525 4.135 8.815 4.365 ;
            RECT 13.285 4.135 13.575 4.365 ;
            RECT 0.365 2.095 0.655 2.325 ;
            RECT 5.805 2.095 6.095 2.325 ;
            RECT 1.725 1.415 2.015 1.645 ;
            RECT 14.645 1.415 14.935 1.645 ;
            RECT 1.045 4.475 1.335 4.705 ;
            RECT 3.765 4.475 4.055 4.705 ;
    END
END rs_ecrl_fa_1
END LIBRARY

