# Test case with the MACRO line that lef21 0.2.0 writes, "MACRO name ;".
# Copied from lef/mirror_n_load.lef as committed at 67a73c4, before the repair.
VERSION 5.8 ; 
MACRO mirror_n_load ; 
    CLASS BLOCK  ;
    FOREIGN mirror_n_load 0 0 ;
    ORIGIN 0 0 ;
    SIZE 29.22 BY 6.7 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.6 4.765 19.62 5.065 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 14.45 5.365 14.77 5.665 ; 
        END 
    END OUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 29.035 0.475 ; 
                RECT 0.185 6.225 29.035 6.515 ; 
                RECT 0.185 0.185 0.475 6.515 ; 
                RECT 28.745 0.185 29.035 6.515 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 1.665 1.265 3.705 ; 
            RECT 5.385 1.665 5.555 3.705 ; 
            RECT 9.675 1.665 9.845 3.705 ; 
            RECT 10.235 1.665 10.405 3.705 ; 
            RECT 14.525 1.665 14.695 3.705 ; 
            RECT 18.815 1.665 18.985 3.705 ; 
            RECT 19.375 1.665 19.545 3.705 ; 
            RECT 23.665 1.665 23.835 3.705 ; 
            RECT 27.955 1.665 28.125 3.705 ; 
            RECT 5.615 4.115 23.605 4.285 ; 
            RECT 1.095 1.05 1.265 3.705 ; 
            RECT 27.955 1.05 28.125 3.705 ; 
            RECT 0.205 0.205 29.015 0.455 ; 
            RECT 0.205 6.245 29.015 6.495 ; 
            RECT 0.205 0.205 0.455 6.495 ; 
            RECT 28.765 0.205 29.015 6.495 ; 
            RECT 9.675 4.115 9.845 4.285 ; 
            RECT 19.375 4.115 19.545 4.285 ; 
        LAYER met1 ;
            RECT 1.05 0.185 1.31 3.73 ; 
            RECT 5.34 0.185 5.6 3.73 ; 
            RECT 9.63 1.64 9.89 5.075 ; 
            RECT 9.63 4.755 9.89 5.075 ; 
            RECT 9.645 4.055 9.875 4.345 ; 
            RECT 10.19 0.185 10.45 3.73 ; 
            RECT 14.48 1.64 14.74 5.675 ; 
            RECT 14.48 5.355 14.74 5.675 ; 
            RECT 18.77 0.185 19.03 3.73 ; 
            RECT 19.33 1.64 19.59 5.075 ; 
            RECT 19.33 4.755 19.59 5.075 ; 
            RECT 19.345 4.055 19.575 4.345 ; 
            RECT 23.62 0.185 23.88 3.73 ; 
            RECT 27.91 0.185 28.17 3.73 ; 
        LAYER met2 ;
            RECT 9.6 4.785 9.92 5.045 ; 
            RECT 14.45 5.385 14.77 5.645 ; 
            RECT 19.3 4.785 19.62 5.045 ; 
    END 
END mirror_n_load 
END LIBRARY 

