VERSION 5.8 ; 
MACRO miller_amp
    CLASS BLOCK  ;
    FOREIGN miller_amp 0 0 ;
    ORIGIN 0 0 ;
    SIZE 82.45 BY 59.02 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 0 58.32 82.45 59.02 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 0 0 82.45 0.7 ; 
        END 
    END VSS 
    PIN INP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 30.89 0.34 31.23 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 16.45 0.34 16.79 ; 
        END 
    END INN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 82.11 31.71 82.45 32.05 ; 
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
            RECT 0.205 1.205 82.19 57.76 ; 
        LAYER met1 ;
            RECT 0 0 82.45 59.02 ; 
        LAYER met2 ;
            RECT 0 0 82.45 59.02 ; 
        LAYER met3 ;
            RECT 8.42 2.03 78.17 56.97 ; 
        LAYER met4 ;
            RECT 45.325 14.985 75.275 45.145 ; 
    END 
END miller_amp 
END LIBRARY 

