VERSION 5.8 ; 
MACRO mirror_p_folded_bias
    CLASS BLOCK  ;
    FOREIGN mirror_p_folded_bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 41 BY 14.01 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 6.235 10.82 34.765 11.12 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.655 11.42 37.345 11.72 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 11.395 12.02 29.605 12.32 ; 
        END 
    END OUT2 
    PIN OUT3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 13.975 12.62 27.025 12.92 ; 
        END 
    END OUT3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 40.76 0.53 ; 
                RECT 0.24 13.48 40.76 13.77 ; 
                RECT 0.24 0.24 0.53 13.77 ; 
                RECT 40.47 0.24 40.76 13.77 ; 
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
            RECT 15.34 1.83 15.51 9.65 ; 
            RECT 16.63 1.83 16.8 9.65 ; 
            RECT 17.92 1.83 18.09 9.65 ; 
            RECT 19.21 1.83 19.38 9.65 ; 
            RECT 19.77 1.83 19.94 9.65 ; 
            RECT 21.06 1.83 21.23 9.65 ; 
            RECT 22.35 1.83 22.52 9.65 ; 
            RECT 22.91 1.83 23.08 9.65 ; 
            RECT 24.2 1.83 24.37 9.65 ; 
            RECT 25.49 1.83 25.66 9.65 ; 
            RECT 26.78 1.83 26.95 9.65 ; 
            RECT 28.07 1.83 28.24 9.65 ; 
            RECT 29.36 1.83 29.53 9.65 ; 
            RECT 30.65 1.83 30.82 9.65 ; 
            RECT 31.94 1.83 32.11 9.65 ; 
            RECT 33.23 1.83 33.4 9.65 ; 
            RECT 34.52 1.83 34.69 9.65 ; 
            RECT 35.81 1.83 35.98 9.65 ; 
            RECT 37.1 1.83 37.27 9.65 ; 
            RECT 38.39 1.83 38.56 9.65 ; 
            RECT 39.68 1.83 39.85 9.65 ; 
            RECT 2.67 10.17 38.33 10.34 ; 
            RECT 1.15 1.105 1.32 9.65 ; 
            RECT 39.68 1.105 39.85 9.65 ; 
            RECT 0.26 0.26 40.74 0.51 ; 
            RECT 0.26 13.5 40.74 13.75 ; 
            RECT 0.26 0.26 0.51 13.75 ; 
            RECT 40.49 0.26 40.74 13.75 ; 
            RECT 6.31 10.17 6.48 10.34 ; 
            RECT 19.77 10.17 19.94 10.34 ; 
            RECT 34.52 10.17 34.69 10.34 ; 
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
            RECT 11.425 1.815 11.685 12.33 ; 
            RECT 11.425 12.01 11.685 12.33 ; 
            RECT 12.715 0.24 12.975 9.665 ; 
            RECT 14.005 1.815 14.265 12.93 ; 
            RECT 14.005 12.61 14.265 12.93 ; 
            RECT 15.295 0.24 15.555 9.665 ; 
            RECT 16.585 1.815 16.845 11.73 ; 
            RECT 16.585 11.41 16.845 11.73 ; 
            RECT 17.875 0.24 18.135 9.665 ; 
            RECT 19.165 1.815 19.425 11.73 ; 
            RECT 19.165 11.41 19.425 11.73 ; 
            RECT 19.725 1.815 19.985 11.13 ; 
            RECT 19.725 10.81 19.985 11.13 ; 
            RECT 19.74 10.11 19.97 10.4 ; 
            RECT 21.015 0.24 21.275 9.665 ; 
            RECT 22.305 1.815 22.565 12.33 ; 
            RECT 22.305 12.01 22.565 12.33 ; 
            RECT 22.865 0.24 23.125 9.665 ; 
            RECT 24.155 1.815 24.415 11.73 ; 
            RECT 24.155 11.41 24.415 11.73 ; 
            RECT 25.445 0.24 25.705 9.665 ; 
            RECT 26.735 1.815 26.995 12.93 ; 
            RECT 26.735 12.61 26.995 12.93 ; 
            RECT 28.025 0.24 28.285 9.665 ; 
            RECT 29.315 1.815 29.575 12.33 ; 
            RECT 29.315 12.01 29.575 12.33 ; 
            RECT 30.605 0.24 30.865 9.665 ; 
            RECT 31.895 1.815 32.155 11.73 ; 
            RECT 31.895 11.41 32.155 11.73 ; 
            RECT 33.185 0.24 33.445 9.665 ; 
            RECT 34.475 1.815 34.735 11.13 ; 
            RECT 34.475 10.81 34.735 11.13 ; 
            RECT 34.49 10.11 34.72 10.4 ; 
            RECT 35.765 0.24 36.025 9.665 ; 
            RECT 37.055 1.815 37.315 11.73 ; 
            RECT 37.055 11.41 37.315 11.73 ; 
            RECT 38.345 0.24 38.605 9.665 ; 
            RECT 39.635 0.24 39.895 9.665 ; 
        LAYER met2 ;
            RECT 3.655 11.44 3.975 11.7 ; 
            RECT 6.235 10.84 6.555 11.1 ; 
            RECT 8.815 11.44 9.135 11.7 ; 
            RECT 11.395 12.04 11.715 12.3 ; 
            RECT 13.975 12.64 14.295 12.9 ; 
            RECT 16.555 11.44 16.875 11.7 ; 
            RECT 19.135 11.44 19.455 11.7 ; 
            RECT 19.695 10.84 20.015 11.1 ; 
            RECT 22.275 12.04 22.595 12.3 ; 
            RECT 24.125 11.44 24.445 11.7 ; 
            RECT 26.705 12.64 27.025 12.9 ; 
            RECT 29.285 12.04 29.605 12.3 ; 
            RECT 31.865 11.44 32.185 11.7 ; 
            RECT 34.445 10.84 34.765 11.1 ; 
            RECT 37.025 11.44 37.345 11.7 ; 
    END 
END mirror_p_folded_bias 
END LIBRARY 

