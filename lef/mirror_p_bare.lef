VERSION 5.8 ; 
MACRO mirror_p_bare
    CLASS BLOCK  ;
    FOREIGN mirror_p_bare 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.05 BY 6.79 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.075 4.8 1.395 5.1 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.655 5.4 3.975 5.7 ; 
        END 
    END OUT 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 4.81 0.53 ; 
                RECT 0.24 6.26 4.81 6.55 ; 
                RECT 0.24 0.24 0.53 6.55 ; 
                RECT 4.52 0.24 4.81 6.55 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 1.15 1.7 1.32 3.74 ; 
            RECT 2.44 1.7 2.61 3.74 ; 
            RECT 3.73 1.7 3.9 3.74 ; 
            RECT 1.38 4.15 3.67 4.32 ; 
            RECT 0.26 0.26 4.79 0.51 ; 
            RECT 0.26 6.28 4.79 6.53 ; 
            RECT 0.26 0.26 0.51 6.53 ; 
            RECT 4.54 0.26 4.79 6.53 ; 
            RECT 1.15 4.15 1.32 4.32 ; 
            RECT 1.15 4.15 3.67 4.32 ; 
        LAYER met1 ;
            RECT 1.105 1.675 1.365 5.11 ; 
            RECT 1.105 4.79 1.365 5.11 ; 
            RECT 1.12 4.09 1.35 4.38 ; 
            RECT 2.395 0.24 2.655 3.765 ; 
            RECT 3.685 1.675 3.945 5.71 ; 
            RECT 3.685 5.39 3.945 5.71 ; 
        LAYER met2 ;
            RECT 1.075 4.82 1.395 5.08 ; 
            RECT 3.655 5.42 3.975 5.68 ; 
    END 
END mirror_p_bare 
END LIBRARY 

