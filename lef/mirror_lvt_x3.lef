VERSION 5.8 ; 
MACRO mirror_lvt_x3
    CLASS BLOCK  ;
    FOREIGN mirror_lvt_x3 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.66 BY 5.7 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.16 3.765 3.48 4.065 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.6 4.365 5.06 4.665 ; 
        END 
    END OUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 7.475 0.475 ; 
                RECT 0.185 5.225 7.475 5.515 ; 
                RECT 0.185 0.185 0.475 5.515 ; 
                RECT 7.185 0.185 7.475 5.515 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 1.675 1.265 2.695 ; 
            RECT 1.885 1.675 2.055 2.695 ; 
            RECT 2.675 1.675 2.845 2.695 ; 
            RECT 3.235 1.675 3.405 2.695 ; 
            RECT 4.025 1.675 4.195 2.695 ; 
            RECT 4.815 1.675 4.985 2.695 ; 
            RECT 5.605 1.675 5.775 2.695 ; 
            RECT 6.395 1.675 6.565 2.695 ; 
            RECT 2.115 3.115 5.545 3.285 ; 
            RECT 1.095 1.05 1.265 2.695 ; 
            RECT 6.395 1.05 6.565 2.695 ; 
            RECT 0.205 0.205 7.455 0.455 ; 
            RECT 0.205 5.245 7.455 5.495 ; 
            RECT 0.205 0.205 0.455 5.495 ; 
            RECT 7.205 0.205 7.455 5.495 ; 
            RECT 3.235 3.115 3.405 3.285 ; 
        LAYER met1 ;
            RECT 1.05 0.185 1.31 2.69 ; 
            RECT 1.84 0.185 2.1 2.69 ; 
            RECT 2.63 1.68 2.89 4.675 ; 
            RECT 2.63 4.355 2.89 4.675 ; 
            RECT 3.19 1.68 3.45 4.075 ; 
            RECT 3.19 3.755 3.45 4.075 ; 
            RECT 3.205 3.055 3.435 3.345 ; 
            RECT 3.98 0.185 4.24 2.69 ; 
            RECT 4.77 1.68 5.03 4.675 ; 
            RECT 4.77 4.355 5.03 4.675 ; 
            RECT 5.56 0.185 5.82 2.69 ; 
            RECT 6.35 0.185 6.61 2.69 ; 
        LAYER met2 ;
            RECT 2.6 4.385 2.92 4.645 ; 
            RECT 3.16 3.785 3.48 4.045 ; 
            RECT 4.74 4.385 5.06 4.645 ; 
    END 
END mirror_lvt_x3 
END LIBRARY 

