VERSION 5.8 ; 
MACRO mirror_n_bias
    CLASS BLOCK  ;
    FOREIGN mirror_n_bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 17.22 BY 6.7 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 5.6 4.765 11.62 5.065 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 8.45 5.365 8.77 5.665 ; 
        END 
    END OUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 17.035 0.475 ; 
                RECT 0.185 6.225 17.035 6.515 ; 
                RECT 0.185 0.185 0.475 6.515 ; 
                RECT 16.745 0.185 17.035 6.515 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 1.665 1.265 3.705 ; 
            RECT 3.385 1.665 3.555 3.705 ; 
            RECT 5.675 1.665 5.845 3.705 ; 
            RECT 6.235 1.665 6.405 3.705 ; 
            RECT 8.525 1.665 8.695 3.705 ; 
            RECT 10.815 1.665 10.985 3.705 ; 
            RECT 11.375 1.665 11.545 3.705 ; 
            RECT 13.665 1.665 13.835 3.705 ; 
            RECT 15.955 1.665 16.125 3.705 ; 
            RECT 3.615 4.115 13.605 4.285 ; 
            RECT 1.095 1.05 1.265 3.705 ; 
            RECT 15.955 1.05 16.125 3.705 ; 
            RECT 0.205 0.205 17.015 0.455 ; 
            RECT 0.205 6.245 17.015 6.495 ; 
            RECT 0.205 0.205 0.455 6.495 ; 
            RECT 16.765 0.205 17.015 6.495 ; 
            RECT 5.675 4.115 5.845 4.285 ; 
            RECT 11.375 4.115 11.545 4.285 ; 
        LAYER met1 ;
            RECT 1.05 0.185 1.31 3.73 ; 
            RECT 3.34 0.185 3.6 3.73 ; 
            RECT 5.63 1.64 5.89 5.075 ; 
            RECT 5.63 4.755 5.89 5.075 ; 
            RECT 5.645 4.055 5.875 4.345 ; 
            RECT 6.19 0.185 6.45 3.73 ; 
            RECT 8.48 1.64 8.74 5.675 ; 
            RECT 8.48 5.355 8.74 5.675 ; 
            RECT 10.77 0.185 11.03 3.73 ; 
            RECT 11.33 1.64 11.59 5.075 ; 
            RECT 11.33 4.755 11.59 5.075 ; 
            RECT 11.345 4.055 11.575 4.345 ; 
            RECT 13.62 0.185 13.88 3.73 ; 
            RECT 15.91 0.185 16.17 3.73 ; 
        LAYER met2 ;
            RECT 5.6 4.785 5.92 5.045 ; 
            RECT 8.45 5.385 8.77 5.645 ; 
            RECT 11.3 4.785 11.62 5.045 ; 
    END 
END mirror_n_bias 
END LIBRARY 

