VERSION 5.8 ; 
MACRO mirror_n_bare
    CLASS BLOCK  ;
    FOREIGN mirror_n_bare 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.52 BY 5.68 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.02 3.745 4.5 4.045 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.6 4.345 2.92 4.645 ; 
        END 
    END OUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 5.335 0.475 ; 
                RECT 0.185 5.205 5.335 5.495 ; 
                RECT 0.185 0.185 0.475 5.495 ; 
                RECT 5.045 0.185 5.335 5.495 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 1.655 1.265 2.675 ; 
            RECT 1.885 1.655 2.055 2.675 ; 
            RECT 2.675 1.655 2.845 2.675 ; 
            RECT 3.465 1.655 3.635 2.675 ; 
            RECT 4.255 1.655 4.425 2.675 ; 
            RECT 1.325 3.095 4.195 3.265 ; 
            RECT 0.205 0.205 5.315 0.455 ; 
            RECT 0.205 5.225 5.315 5.475 ; 
            RECT 0.205 0.205 0.455 5.475 ; 
            RECT 5.065 0.205 5.315 5.475 ; 
            RECT 1.095 3.095 1.265 3.265 ; 
            RECT 1.095 3.095 4.195 3.265 ; 
            RECT 4.255 3.095 4.425 3.265 ; 
            RECT 1.325 3.095 4.425 3.265 ; 
        LAYER met1 ;
            RECT 1.05 1.66 1.31 4.055 ; 
            RECT 1.05 3.735 1.31 4.055 ; 
            RECT 1.065 3.035 1.295 3.325 ; 
            RECT 1.84 0.185 2.1 2.67 ; 
            RECT 2.63 1.66 2.89 4.655 ; 
            RECT 2.63 4.335 2.89 4.655 ; 
            RECT 3.42 0.185 3.68 2.67 ; 
            RECT 4.21 1.66 4.47 4.055 ; 
            RECT 4.21 3.735 4.47 4.055 ; 
            RECT 4.225 3.035 4.455 3.325 ; 
        LAYER met2 ;
            RECT 1.02 3.765 1.34 4.025 ; 
            RECT 2.6 4.365 2.92 4.625 ; 
            RECT 4.18 3.765 4.5 4.025 ; 
    END 
END mirror_n_bare 
END LIBRARY 

