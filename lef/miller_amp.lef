VERSION 5.8 ; 
MACRO miller_amp
    CLASS BLOCK  ;
    FOREIGN miller_amp 0 0 ;
    ORIGIN 0 0 ;
    SIZE 118.13 BY 53.28 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 0.02 52.58 82.47 53.28 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 0.02 0 118.11 0.7 ; 
        END 
    END VSS 
    PIN INP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.02 30.89 0.36 31.23 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.02 16.45 0.36 16.79 ; 
        END 
    END INN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 117.77 41.2 118.11 41.54 ; 
        END 
    END OUT 
    PIN IBIAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.02 5.765 0.36 6.065 ; 
        END 
    END IBIAS 
    OBS 
        LAYER li1 ;
            RECT 0.225 1.205 117.945 52.02 ; 
        LAYER met1 ;
            RECT 0.02 0 118.11 53.28 ; 
        LAYER met2 ;
            RECT 0 0 118.13 53.28 ; 
        LAYER met3 ;
            RECT 8.44 2.145 117.075 51.23 ; 
        LAYER met4 ;
            RECT 85.695 2.035 115.645 32.195 ; 
    END 
END miller_amp 
END LIBRARY 

