VERSION 5.8 ; 
MACRO mirror_p_three_outputs
    CLASS BLOCK  ;
    FOREIGN mirror_p_three_outputs 0 0 ;
    ORIGIN 0 0 ;
    SIZE 13.91 BY 7.99 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.075 4.8 12.835 5.1 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.655 5.4 10.255 5.7 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 4.215 6 9.695 6.3 ; 
        END 
    END OUT2 
    PIN OUT3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 6.795 6.6 7.115 6.9 ; 
        END 
    END OUT3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 13.67 0.53 ; 
                RECT 0.24 7.46 13.67 7.75 ; 
                RECT 0.24 0.24 0.53 7.75 ; 
                RECT 13.38 0.24 13.67 7.75 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 1.15 1.7 1.32 3.74 ; 
            RECT 2.44 1.7 2.61 3.74 ; 
            RECT 3.73 1.7 3.9 3.74 ; 
            RECT 4.29 1.7 4.46 3.74 ; 
            RECT 5.58 1.7 5.75 3.74 ; 
            RECT 6.87 1.7 7.04 3.74 ; 
            RECT 8.16 1.7 8.33 3.74 ; 
            RECT 9.45 1.7 9.62 3.74 ; 
            RECT 10.01 1.7 10.18 3.74 ; 
            RECT 11.3 1.7 11.47 3.74 ; 
            RECT 12.59 1.7 12.76 3.74 ; 
            RECT 1.38 4.15 12.53 4.32 ; 
            RECT 0.26 0.26 13.65 0.51 ; 
            RECT 0.26 7.48 13.65 7.73 ; 
            RECT 0.26 0.26 0.51 7.73 ; 
            RECT 13.4 0.26 13.65 7.73 ; 
            RECT 1.15 4.15 1.32 4.32 ; 
            RECT 1.15 4.15 12.53 4.32 ; 
            RECT 12.59 4.15 12.76 4.32 ; 
            RECT 1.38 4.15 12.76 4.32 ; 
        LAYER met1 ;
            RECT 1.105 1.675 1.365 5.11 ; 
            RECT 1.105 4.79 1.365 5.11 ; 
            RECT 1.12 4.09 1.35 4.38 ; 
            RECT 2.395 0.24 2.655 3.765 ; 
            RECT 3.685 1.675 3.945 5.71 ; 
            RECT 3.685 5.39 3.945 5.71 ; 
            RECT 4.245 1.675 4.505 6.31 ; 
            RECT 4.245 5.99 4.505 6.31 ; 
            RECT 5.535 0.24 5.795 3.765 ; 
            RECT 6.825 1.675 7.085 6.91 ; 
            RECT 6.825 6.59 7.085 6.91 ; 
            RECT 8.115 0.24 8.375 3.765 ; 
            RECT 9.405 1.675 9.665 6.31 ; 
            RECT 9.405 5.99 9.665 6.31 ; 
            RECT 9.965 1.675 10.225 5.71 ; 
            RECT 9.965 5.39 10.225 5.71 ; 
            RECT 11.255 0.24 11.515 3.765 ; 
            RECT 12.545 1.675 12.805 5.11 ; 
            RECT 12.545 4.79 12.805 5.11 ; 
            RECT 12.56 4.09 12.79 4.38 ; 
        LAYER met2 ;
            RECT 1.075 4.82 1.395 5.08 ; 
            RECT 3.655 5.42 3.975 5.68 ; 
            RECT 4.215 6.02 4.535 6.28 ; 
            RECT 6.795 6.62 7.115 6.88 ; 
            RECT 9.375 6.02 9.695 6.28 ; 
            RECT 9.935 5.42 10.255 5.68 ; 
            RECT 12.515 4.82 12.835 5.08 ; 
    END 
END mirror_p_three_outputs 
END LIBRARY 

