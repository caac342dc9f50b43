VERSION 5.8 ; 
MACRO folded_amp
    CLASS BLOCK  ;
    FOREIGN folded_amp 0 0 ;
    ORIGIN 0 0 ;
    SIZE 180.12 BY 69.15 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 50.9 68.45 180.12 69.15 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 0 0 180.12 0.7 ; 
        END 
    END VSS 
    PIN INP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 64.815 0.34 65.155 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 53.205 0.34 53.545 ; 
        END 
    END INN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 179.78 53.97 180.12 54.31 ; 
        END 
    END OUT 
    PIN IBIAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 5.765 0.34 6.065 ; 
        END 
    END IBIAS 
    OBS 
        LAYER li1 ;
            RECT 0.205 1.205 179.915 67.89 ; 
        LAYER met1 ;
            RECT 0 0 180.12 69.15 ; 
        LAYER met2 ;
            RECT 0 0 180.12 69.15 ; 
        LAYER met3 ;
            RECT 6.53 6.325 167.475 67.1 ; 
    END 
END folded_amp 
END LIBRARY 

