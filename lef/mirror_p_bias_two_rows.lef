VERSION 5.8 ; 
MACRO mirror_p_bias_two_rows
    CLASS BLOCK  ;
    FOREIGN mirror_p_bias_two_rows 0 0 ;
    ORIGIN 0 0 ;
    SIZE 43.75 BY 15.14 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 21.715 6.82 22.035 7.12 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 11.395 7.42 32.355 7.72 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.655 8.02 40.095 8.32 ; 
        END 
    END OUT2 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 43.51 0.53 ; 
                RECT 0.24 14.61 43.51 14.9 ; 
                RECT 0.24 0.24 0.53 14.9 ; 
                RECT 43.22 0.24 43.51 14.9 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 1.15 1.87 1.32 5.61 ; 
            RECT 2.44 1.87 2.61 5.61 ; 
            RECT 3.73 1.87 3.9 5.61 ; 
            RECT 5.02 1.87 5.19 5.61 ; 
            RECT 6.31 1.87 6.48 5.61 ; 
            RECT 7.6 1.87 7.77 5.61 ; 
            RECT 8.89 1.87 9.06 5.61 ; 
            RECT 10.18 1.87 10.35 5.61 ; 
            RECT 11.47 1.87 11.64 5.61 ; 
            RECT 12.76 1.87 12.93 5.61 ; 
            RECT 14.05 1.87 14.22 5.61 ; 
            RECT 15.34 1.87 15.51 5.61 ; 
            RECT 16.63 1.87 16.8 5.61 ; 
            RECT 17.92 1.87 18.09 5.61 ; 
            RECT 19.21 1.87 19.38 5.61 ; 
            RECT 20.5 1.87 20.67 5.61 ; 
            RECT 21.79 1.87 21.96 5.61 ; 
            RECT 23.08 1.87 23.25 5.61 ; 
            RECT 24.37 1.87 24.54 5.61 ; 
            RECT 25.66 1.87 25.83 5.61 ; 
            RECT 26.95 1.87 27.12 5.61 ; 
            RECT 28.24 1.87 28.41 5.61 ; 
            RECT 29.53 1.87 29.7 5.61 ; 
            RECT 30.82 1.87 30.99 5.61 ; 
            RECT 32.11 1.87 32.28 5.61 ; 
            RECT 33.4 1.87 33.57 5.61 ; 
            RECT 34.69 1.87 34.86 5.61 ; 
            RECT 35.98 1.87 36.15 5.61 ; 
            RECT 37.27 1.87 37.44 5.61 ; 
            RECT 38.56 1.87 38.73 5.61 ; 
            RECT 39.85 1.87 40.02 5.61 ; 
            RECT 41.14 1.87 41.31 5.61 ; 
            RECT 42.43 1.87 42.6 5.61 ; 
            RECT 1.15 9.53 1.32 13.27 ; 
            RECT 2.44 9.53 2.61 13.27 ; 
            RECT 3.73 9.53 3.9 13.27 ; 
            RECT 5.02 9.53 5.19 13.27 ; 
            RECT 6.31 9.53 6.48 13.27 ; 
            RECT 7.6 9.53 7.77 13.27 ; 
            RECT 8.89 9.53 9.06 13.27 ; 
            RECT 10.18 9.53 10.35 13.27 ; 
            RECT 11.47 9.53 11.64 13.27 ; 
            RECT 12.76 9.53 12.93 13.27 ; 
            RECT 14.05 9.53 14.22 13.27 ; 
            RECT 15.34 9.53 15.51 13.27 ; 
            RECT 16.63 9.53 16.8 13.27 ; 
            RECT 17.92 9.53 18.09 13.27 ; 
            RECT 19.21 9.53 19.38 13.27 ; 
            RECT 20.5 9.53 20.67 13.27 ; 
            RECT 21.79 9.53 21.96 13.27 ; 
            RECT 23.08 9.53 23.25 13.27 ; 
            RECT 24.37 9.53 24.54 13.27 ; 
            RECT 25.66 9.53 25.83 13.27 ; 
            RECT 26.95 9.53 27.12 13.27 ; 
            RECT 28.24 9.53 28.41 13.27 ; 
            RECT 29.53 9.53 29.7 13.27 ; 
            RECT 30.82 9.53 30.99 13.27 ; 
            RECT 32.11 9.53 32.28 13.27 ; 
            RECT 33.4 9.53 33.57 13.27 ; 
            RECT 34.69 9.53 34.86 13.27 ; 
            RECT 35.98 9.53 36.15 13.27 ; 
            RECT 37.27 9.53 37.44 13.27 ; 
            RECT 38.56 9.53 38.73 13.27 ; 
            RECT 39.85 9.53 40.02 13.27 ; 
            RECT 41.14 9.53 41.31 13.27 ; 
            RECT 42.43 9.53 42.6 13.27 ; 
            RECT 2.67 6.17 41.08 6.34 ; 
            RECT 2.67 8.8 41.08 8.97 ; 
            RECT 1.15 1.105 1.32 5.61 ; 
            RECT 42.43 1.105 42.6 5.61 ; 
            RECT 1.15 9.53 1.32 14.035 ; 
            RECT 42.43 9.53 42.6 14.035 ; 
            RECT 0.26 0.26 43.49 0.51 ; 
            RECT 0.26 14.63 43.49 14.88 ; 
            RECT 0.26 0.26 0.51 14.88 ; 
            RECT 43.24 0.26 43.49 14.88 ; 
            RECT 21.79 6.17 21.96 6.34 ; 
            RECT 21.79 8.8 21.96 8.97 ; 
        LAYER met1 ;
            RECT 1.105 0.24 1.365 5.505 ; 
            RECT 2.395 0.24 2.655 5.505 ; 
            RECT 3.685 1.975 3.945 8.33 ; 
            RECT 3.685 8.01 3.945 8.33 ; 
            RECT 4.975 0.24 5.235 5.505 ; 
            RECT 6.265 1.975 6.525 8.33 ; 
            RECT 6.265 8.01 6.525 8.33 ; 
            RECT 7.555 0.24 7.815 5.505 ; 
            RECT 8.845 1.975 9.105 8.33 ; 
            RECT 8.845 8.01 9.105 8.33 ; 
            RECT 10.135 0.24 10.395 5.505 ; 
            RECT 11.425 1.975 11.685 7.73 ; 
            RECT 11.425 7.41 11.685 7.73 ; 
            RECT 12.715 0.24 12.975 5.505 ; 
            RECT 14.005 1.975 14.265 8.33 ; 
            RECT 14.005 8.01 14.265 8.33 ; 
            RECT 15.295 0.24 15.555 5.505 ; 
            RECT 16.585 1.975 16.845 8.33 ; 
            RECT 16.585 8.01 16.845 8.33 ; 
            RECT 17.875 0.24 18.135 5.505 ; 
            RECT 19.165 1.975 19.425 8.33 ; 
            RECT 19.165 8.01 19.425 8.33 ; 
            RECT 20.455 0.24 20.715 5.505 ; 
            RECT 21.745 1.975 22.005 7.13 ; 
            RECT 21.745 6.81 22.005 7.13 ; 
            RECT 21.76 6.11 21.99 6.4 ; 
            RECT 23.035 0.24 23.295 5.505 ; 
            RECT 24.325 1.975 24.585 8.33 ; 
            RECT 24.325 8.01 24.585 8.33 ; 
            RECT 25.615 0.24 25.875 5.505 ; 
            RECT 26.905 1.975 27.165 8.33 ; 
            RECT 26.905 8.01 27.165 8.33 ; 
            RECT 28.195 0.24 28.455 5.505 ; 
            RECT 29.485 1.975 29.745 8.33 ; 
            RECT 29.485 8.01 29.745 8.33 ; 
            RECT 30.775 0.24 31.035 5.505 ; 
            RECT 32.065 1.975 32.325 7.73 ; 
            RECT 32.065 7.41 32.325 7.73 ; 
            RECT 33.355 0.24 33.615 5.505 ; 
            RECT 34.645 1.975 34.905 8.33 ; 
            RECT 34.645 8.01 34.905 8.33 ; 
            RECT 35.935 0.24 36.195 5.505 ; 
            RECT 37.225 1.975 37.485 8.33 ; 
            RECT 37.225 8.01 37.485 8.33 ; 
            RECT 38.515 0.24 38.775 5.505 ; 
            RECT 39.805 1.975 40.065 8.33 ; 
            RECT 39.805 8.01 40.065 8.33 ; 
            RECT 41.095 0.24 41.355 5.505 ; 
            RECT 42.385 0.24 42.645 5.505 ; 
            RECT 1.105 9.635 1.365 14.9 ; 
            RECT 2.395 9.635 2.655 14.9 ; 
            RECT 3.685 8.01 3.945 13.165 ; 
            RECT 4.975 9.635 5.235 14.9 ; 
            RECT 6.265 8.01 6.525 13.165 ; 
            RECT 7.555 9.635 7.815 14.9 ; 
            RECT 8.845 8.01 9.105 13.165 ; 
            RECT 10.135 9.635 10.395 14.9 ; 
            RECT 11.425 7.41 11.685 13.165 ; 
            RECT 12.715 9.635 12.975 14.9 ; 
            RECT 14.005 8.01 14.265 13.165 ; 
            RECT 15.295 9.635 15.555 14.9 ; 
            RECT 16.585 8.01 16.845 13.165 ; 
            RECT 17.875 9.635 18.135 14.9 ; 
            RECT 19.165 8.01 19.425 13.165 ; 
            RECT 20.455 9.635 20.715 14.9 ; 
            RECT 21.745 6.81 22.005 13.165 ; 
            RECT 21.76 8.74 21.99 9.03 ; 
            RECT 23.035 9.635 23.295 14.9 ; 
            RECT 24.325 8.01 24.585 13.165 ; 
            RECT 25.615 9.635 25.875 14.9 ; 
            RECT 26.905 8.01 27.165 13.165 ; 
            RECT 28.195 9.635 28.455 14.9 ; 
            RECT 29.485 8.01 29.745 13.165 ; 
            RECT 30.775 9.635 31.035 14.9 ; 
            RECT 32.065 7.41 32.325 13.165 ; 
            RECT 33.355 9.635 33.615 14.9 ; 
            RECT 34.645 8.01 34.905 13.165 ; 
            RECT 35.935 9.635 36.195 14.9 ; 
            RECT 37.225 8.01 37.485 13.165 ; 
            RECT 38.515 9.635 38.775 14.9 ; 
            RECT 39.805 8.01 40.065 13.165 ; 
            RECT 41.095 9.635 41.355 14.9 ; 
            RECT 42.385 9.635 42.645 14.9 ; 
        LAYER met2 ;
            RECT 3.655 8.04 3.975 8.3 ; 
            RECT 6.235 8.04 6.555 8.3 ; 
            RECT 8.815 8.04 9.135 8.3 ; 
            RECT 11.395 7.44 11.715 7.7 ; 
            RECT 13.975 8.04 14.295 8.3 ; 
            RECT 16.555 8.04 16.875 8.3 ; 
            RECT 19.135 8.04 19.455 8.3 ; 
            RECT 21.715 6.84 22.035 7.1 ; 
            RECT 24.295 8.04 24.615 8.3 ; 
            RECT 26.875 8.04 27.195 8.3 ; 
            RECT 29.455 8.04 29.775 8.3 ; 
            RECT 32.035 7.44 32.355 7.7 ; 
            RECT 34.615 8.04 34.935 8.3 ; 
            RECT 37.195 8.04 37.515 8.3 ; 
            RECT 39.775 8.04 40.095 8.3 ; 
    END 
END mirror_p_bias_two_rows 
END LIBRARY 

