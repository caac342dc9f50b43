VERSION 5.8 ; 
MACRO mirror_n_folded_bias
    CLASS BLOCK  ;
    FOREIGN mirror_n_folded_bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 21.8 BY 7.3 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 5.6 4.765 16.2 5.065 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 6.16 5.365 15.64 5.665 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 10.74 5.965 11.06 6.265 ; 
        END 
    END OUT2 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 21.615 0.475 ; 
                RECT 0.185 6.825 21.615 7.115 ; 
                RECT 0.185 0.185 0.475 7.115 ; 
                RECT 21.325 0.185 21.615 7.115 ; 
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
            RECT 13.105 1.665 13.275 3.705 ; 
            RECT 15.395 1.665 15.565 3.705 ; 
            RECT 15.955 1.665 16.125 3.705 ; 
            RECT 18.245 1.665 18.415 3.705 ; 
            RECT 20.535 1.665 20.705 3.705 ; 
            RECT 3.615 4.115 18.185 4.285 ; 
            RECT 1.095 1.05 1.265 3.705 ; 
            RECT 20.535 1.05 20.705 3.705 ; 
            RECT 0.205 0.205 21.595 0.455 ; 
            RECT 0.205 6.845 21.595 7.095 ; 
            RECT 0.205 0.205 0.455 7.095 ; 
            RECT 21.345 0.205 21.595 7.095 ; 
            RECT 5.675 4.115 5.845 4.285 ; 
            RECT 15.955 4.115 16.125 4.285 ; 
        LAYER met1 ;
            RECT 1.05 0.185 1.31 3.73 ; 
            RECT 3.34 0.185 3.6 3.73 ; 
            RECT 5.63 1.64 5.89 5.075 ; 
            RECT 5.63 4.755 5.89 5.075 ; 
            RECT 5.645 4.055 5.875 4.345 ; 
            RECT 6.19 1.64 6.45 5.675 ; 
            RECT 6.19 5.355 6.45 5.675 ; 
            RECT 8.48 0.185 8.74 3.73 ; 
            RECT 10.77 1.64 11.03 6.275 ; 
            RECT 10.77 5.955 11.03 6.275 ; 
            RECT 13.06 0.185 13.32 3.73 ; 
            RECT 15.35 1.64 15.61 5.675 ; 
            RECT 15.35 5.355 15.61 5.675 ; 
            RECT 15.91 1.64 16.17 5.075 ; 
            RECT 15.91 4.755 16.17 5.075 ; 
            RECT 15.925 4.055 16.155 4.345 ; 
            RECT 18.2 0.185 18.46 3.73 ; 
            RECT 20.49 0.185 20.75 3.73 ; 
        LAYER met2 ;
            RECT 5.6 4.785 5.92 5.045 ; 
            RECT 6.16 5.385 6.48 5.645 ; 
            RECT 10.74 5.985 11.06 6.245 ; 
            RECT 15.32 5.385 15.64 5.645 ; 
            RECT 15.88 4.785 16.2 5.045 ; 
    END 
END mirror_n_folded_bias 
END LIBRARY 

