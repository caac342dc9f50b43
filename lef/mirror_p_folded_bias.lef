VERSION 5.8 ; 
MACRO mirror_p_folded_bias
    CLASS BLOCK  ;
    FOREIGN mirror_p_folded_bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 36.4 BY 14.01 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 6.235 10.82 30.165 11.12 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.655 11.42 32.745 11.72 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 13.245 12.02 20.575 12.32 ; 
        END 
    END OUT2 
    PIN OUT3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.825 12.62 22.425 12.92 ; 
        END 
    END OUT3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 36.16 0.53 ; 
                RECT 0.24 13.48 36.16 13.77 ; 
                RECT 0.24 0.24 0.53 13.77 ; 
                RECT 35.87 0.24 36.16 13.77 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 1.15 1.83 1.32 9.65 ; 
            RECT 2.44 1.83 2.61 9.65 ; 
            RECT 3.73 1.83 3.9 9.65 ; 
            RECT 5.02 1.83 5.19 9.65 ; 
            RECT 6.31 1.83 6.48 9.65 ; 
            RECT 7.6 1.83 7.77 9.65 ; 
            RECT 8.89 1.83 9.06 9.65 ; 
            RECT 10.18 1.83 10.35 9.65 ; 
            RECT 11.47 1.83 11.64 9.65 ; 
            RECT 12.76 1.83 12.93 9.65 ; 
            RECT 13.32 1.83 13.49 9.65 ; 
            RECT 14.61 1.83 14.78 9.65 ; 
            RECT 15.9 1.83 16.07 9.65 ; 
            RECT 17.19 1.83 17.36 9.65 ; 
            RECT 17.75 1.83 17.92 9.65 ; 
            RECT 19.04 1.83 19.21 9.65 ; 
            RECT 20.33 1.83 20.5 9.65 ; 
            RECT 21.62 1.83 21.79 9.65 ; 
            RECT 22.18 1.83 22.35 9.65 ; 
            RECT 23.47 1.83 23.64 9.65 ; 
            RECT 24.76 1.83 24.93 9.65 ; 
            RECT 26.05 1.83 26.22 9.65 ; 
            RECT 27.34 1.83 27.51 9.65 ; 
            RECT 28.63 1.83 28.8 9.65 ; 
            RECT 29.92 1.83 30.09 9.65 ; 
            RECT 31.21 1.83 31.38 9.65 ; 
            RECT 32.5 1.83 32.67 9.65 ; 
            RECT 33.79 1.83 33.96 9.65 ; 
            RECT 35.08 1.83 35.25 9.65 ; 
            RECT 2.67 10.17 33.73 10.34 ; 
            RECT 1.15 1.105 1.32 9.65 ; 
            RECT 35.08 1.105 35.25 9.65 ; 
            RECT 0.26 0.26 36.14 0.51 ; 
            RECT 0.26 13.5 36.14 13.75 ; 
            RECT 0.26 0.26 0.51 13.75 ; 
            RECT 35.89 0.26 36.14 13.75 ; 
            RECT 6.31 10.17 6.48 10.34 ; 
            RECT 17.75 10.17 17.92 10.34 ; 
            RECT 29.92 10.17 30.09 10.34 ; 
        LAYER met1 ;
            RECT 1.105 0.24 1.365 9.665 ; 
            RECT 2.395 0.24 2.655 9.665 ; 
            RECT 3.685 1.815 3.945 11.73 ; 
            RECT 3.685 11.41 3.945 11.73 ; 
            RECT 4.975 0.24 5.235 9.665 ; 
            RECT 6.265 1.815 6.525 11.13 ; 
            RECT 6.265 10.81 6.525 11.13 ; 
            RECT 6.28 10.11 6.51 10.4 ; 
            RECT 7.555 0.24 7.815 9.665 ; 
            RECT 8.845 1.815 9.105 11.73 ; 
            RECT 8.845 11.41 9.105 11.73 ; 
            RECT 10.135 0.24 10.395 9.665 ; 
            RECT 11.425 1.815 11.685 11.73 ; 
            RECT 11.425 11.41 11.685 11.73 ; 
            RECT 12.715 0.24 12.975 9.665 ; 
            RECT 13.275 1.815 13.535 12.33 ; 
            RECT 13.275 12.01 13.535 12.33 ; 
            RECT 14.565 0.24 14.825 9.665 ; 
            RECT 15.855 1.815 16.115 12.93 ; 
            RECT 15.855 12.61 16.115 12.93 ; 
            RECT 17.145 0.24 17.405 9.665 ; 
            RECT 17.705 1.815 17.965 11.13 ; 
            RECT 17.705 10.81 17.965 11.13 ; 
            RECT 17.72 10.11 17.95 10.4 ; 
            RECT 18.995 0.24 19.255 9.665 ; 
            RECT 20.285 1.815 20.545 12.33 ; 
            RECT 20.285 12.01 20.545 12.33 ; 
            RECT 21.575 0.24 21.835 9.665 ; 
            RECT 22.135 1.815 22.395 12.93 ; 
            RECT 22.135 12.61 22.395 12.93 ; 
            RECT 23.425 0.24 23.685 9.665 ; 
            RECT 24.715 1.815 24.975 11.73 ; 
            RECT 24.715 11.41 24.975 11.73 ; 
            RECT 26.005 0.24 26.265 9.665 ; 
            RECT 27.295 1.815 27.555 11.73 ; 
            RECT 27.295 11.41 27.555 11.73 ; 
            RECT 28.585 0.24 28.845 9.665 ; 
            RECT 29.875 1.815 30.135 11.13 ; 
            RECT 29.875 10.81 30.135 11.13 ; 
            RECT 29.89 10.11 30.12 10.4 ; 
            RECT 31.165 0.24 31.425 9.665 ; 
            RECT 32.455 1.815 32.715 11.73 ; 
            RECT 32.455 11.41 32.715 11.73 ; 
            RECT 33.745 0.24 34.005 9.665 ; 
            RECT 35.035 0.24 35.295 9.665 ; 
        LAYER met2 ;
            RECT 3.655 11.44 3.975 11.7 ; 
            RECT 6.235 10.84 6.555 11.1 ; 
            RECT 8.815 11.44 9.135 11.7 ; 
            RECT 11.395 11.44 11.715 11.7 ; 
            RECT 13.245 12.04 13.565 12.3 ; 
            RECT 15.825 12.64 16.145 12.9 ; 
            RECT 17.675 10.84 17.995 11.1 ; 
            RECT 20.255 12.04 20.575 12.3 ; 
            RECT 22.105 12.64 22.425 12.9 ; 
            RECT 24.685 11.44 25.005 11.7 ; 
            RECT 27.265 11.44 27.585 11.7 ; 
            RECT 29.845 10.84 30.165 11.1 ; 
            RECT 32.425 11.44 32.745 11.7 ; 
    END 
END mirror_p_folded_bias 
END LIBRARY 

