VERSION 5.8 ; 
MACRO folded_amp
    CLASS BLOCK  ;
    FOREIGN folded_amp 0 0 ;
    ORIGIN 0 0 ;
    SIZE 285.68 BY 60.05 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 61.02 59.35 285.68 60.05 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 0 0 285.68 0.7 ; 
        END 
    END VSS 
    PIN INP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 50.07 0.34 50.41 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 35.63 0.34 35.97 ; 
        END 
    END INN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 285.34 30.75 285.68 31.09 ; 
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
            RECT 0.205 1.205 285.475 58.79 ; 
        LAYER met1 ;
            RECT 0 0 285.68 60.05 ; 
        LAYER met2 ;
            RECT 0 0 285.68 60.05 ; 
        LAYER met3 ;
            RECT 6.53 6.325 274.235 58 ; 
    END 
END folded_amp 
END LIBRARY 

