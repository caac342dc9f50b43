VERSION 5.8 ; 
MACRO mirror_p_folded_bias
    CLASS BLOCK  ;
    FOREIGN mirror_p_folded_bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 37.69 BY 14.01 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 6.235 10.82 31.455 11.12 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.655 11.42 34.035 11.72 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 13.975 12.02 21.865 12.32 ; 
        END 
    END OUT2 
    PIN OUT3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.825 12.62 23.715 12.92 ; 
        END 
    END OUT3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 37.45 0.53 ; 
                RECT 0.24 13.48 37.45 13.77 ; 
                RECT 0.24 0.24 0.53 13.77 ; 
                RECT 37.16 0.24 37.45 13.77 ; 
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
            RECT 14.05 1.83 14.22 9.65 ; 
            RECT 14.61 1.83 14.78 9.65 ; 
            RECT 15.9 1.83 16.07 9.65 ; 
            RECT 17.19 1.83 17.36 9.65 ; 
            RECT 18.48 1.83 18.65 9.65 ; 
            RECT 19.04 1.83 19.21 9.65 ; 
            RECT 20.33 1.83 20.5 9.65 ; 
            RECT 21.62 1.83 21.79 9.65 ; 
            RECT 22.91 1.83 23.08 9.65 ; 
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
            RECT 36.37 1.83 36.54 9.65 ; 
            RECT 2.67 10.17 35.02 10.34 ; 
            RECT 1.15 1.105 1.32 9.65 ; 
            RECT 36.37 1.105 36.54 9.65 ; 
            RECT 0.26 0.26 37.43 0.51 ; 
            RECT 0.26 13.5 37.43 13.75 ; 
            RECT 0.26 0.26 0.51 13.75 ; 
            RECT 37.18 0.26 37.43 13.75 ; 
            RECT 6.31 10.17 6.48 10.34 ; 
            RECT 18.48 10.17 18.65 10.34 ; 
            RECT 31.21 10.17 31.38 10.34 ; 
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
            RECT 14.005 1.815 14.265 12.33 ; 
            RECT 14.005 12.01 14.265 12.33 ; 
            RECT 14.565 0.24 14.825 9.665 ; 
            RECT 15.855 1.815 16.115 12.93 ; 
            RECT 15.855 12.61 16.115 12.93 ; 
            RECT 17.145 0.24 17.405 9.665 ; 
            RECT 18.435 1.815 18.695 11.13 ; 
            RECT 18.435 10.81 18.695 11.13 ; 
            RECT 18.45 10.11 18.68 10.4 ; 
            RECT 18.995 1.815 19.255 11.73 ; 
            RECT 18.995 11.41 19.255 11.73 ; 
            RECT 20.285 0.24 20.545 9.665 ; 
            RECT 21.575 1.815 21.835 12.33 ; 
            RECT 21.575 12.01 21.835 12.33 ; 
            RECT 22.865 0.24 23.125 9.665 ; 
            RECT 23.425 1.815 23.685 12.93 ; 
            RECT 23.425 12.61 23.685 12.93 ; 
            RECT 24.715 0.24 24.975 9.665 ; 
            RECT 26.005 1.815 26.265 11.73 ; 
            RECT 26.005 11.41 26.265 11.73 ; 
            RECT 27.295 0.24 27.555 9.665 ; 
            RECT 28.585 1.815 28.845 11.73 ; 
            RECT 28.585 11.41 28.845 11.73 ; 
            RECT 29.875 0.24 30.135 9.665 ; 
            RECT 31.165 1.815 31.425 11.13 ; 
            RECT 31.165 10.81 31.425 11.13 ; 
            RECT 31.18 10.11 31.41 10.4 ; 
            RECT 32.455 0.24 32.715 9.665 ; 
            RECT 33.745 1.815 34.005 11.73 ; 
            RECT 33.745 11.41 34.005 11.73 ; 
            RECT 35.035 0.24 35.295 9.665 ; 
            RECT 36.325 0.24 36.585 9.665 ; 
        LAYER met2 ;
            RECT 3.655 11.44 3.975 11.7 ; 
            RECT 6.235 10.84 6.555 11.1 ; 
            RECT 8.815 11.44 9.135 11.7 ; 
            RECT 11.395 11.44 11.715 11.7 ; 
            RECT 13.975 12.04 14.295 12.3 ; 
            RECT 15.825 12.64 16.145 12.9 ; 
            RECT 18.405 10.84 18.725 11.1 ; 
            RECT 18.965 11.44 19.285 11.7 ; 
            RECT 21.545 12.04 21.865 12.3 ; 
            RECT 23.395 12.64 23.715 12.9 ; 
            RECT 25.975 11.44 26.295 11.7 ; 
            RECT 28.555 11.44 28.875 11.7 ; 
            RECT 31.135 10.84 31.455 11.1 ; 
            RECT 33.715 11.44 34.035 11.7 ; 
    END 
END mirror_p_folded_bias 
END LIBRARY 

