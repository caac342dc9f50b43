VERSION 5.8 ; 
MACRO mirror_p_bias
    CLASS BLOCK  ;
    FOREIGN mirror_p_bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 82.45 BY 9.41 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 21.715 6.82 60.735 7.12 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 8.815 7.42 73.635 7.72 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.655 8.02 78.795 8.32 ; 
        END 
    END OUT2 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 82.21 0.53 ; 
                RECT 0.24 8.88 82.21 9.17 ; 
                RECT 0.24 0.24 0.53 9.17 ; 
                RECT 81.92 0.24 82.21 9.17 ; 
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
            RECT 43.72 1.87 43.89 5.61 ; 
            RECT 45.01 1.87 45.18 5.61 ; 
            RECT 46.3 1.87 46.47 5.61 ; 
            RECT 47.59 1.87 47.76 5.61 ; 
            RECT 48.88 1.87 49.05 5.61 ; 
            RECT 50.17 1.87 50.34 5.61 ; 
            RECT 51.46 1.87 51.63 5.61 ; 
            RECT 52.75 1.87 52.92 5.61 ; 
            RECT 54.04 1.87 54.21 5.61 ; 
            RECT 55.33 1.87 55.5 5.61 ; 
            RECT 56.62 1.87 56.79 5.61 ; 
            RECT 57.91 1.87 58.08 5.61 ; 
            RECT 59.2 1.87 59.37 5.61 ; 
            RECT 60.49 1.87 60.66 5.61 ; 
            RECT 61.78 1.87 61.95 5.61 ; 
            RECT 63.07 1.87 63.24 5.61 ; 
            RECT 64.36 1.87 64.53 5.61 ; 
            RECT 65.65 1.87 65.82 5.61 ; 
            RECT 66.94 1.87 67.11 5.61 ; 
            RECT 68.23 1.87 68.4 5.61 ; 
            RECT 69.52 1.87 69.69 5.61 ; 
            RECT 70.81 1.87 70.98 5.61 ; 
            RECT 72.1 1.87 72.27 5.61 ; 
            RECT 73.39 1.87 73.56 5.61 ; 
            RECT 74.68 1.87 74.85 5.61 ; 
            RECT 75.97 1.87 76.14 5.61 ; 
            RECT 77.26 1.87 77.43 5.61 ; 
            RECT 78.55 1.87 78.72 5.61 ; 
            RECT 79.84 1.87 80.01 5.61 ; 
            RECT 81.13 1.87 81.3 5.61 ; 
            RECT 2.67 6.17 79.78 6.34 ; 
            RECT 1.15 1.105 1.32 5.61 ; 
            RECT 81.13 1.105 81.3 5.61 ; 
            RECT 0.26 0.26 82.19 0.51 ; 
            RECT 0.26 8.9 82.19 9.15 ; 
            RECT 0.26 0.26 0.51 9.15 ; 
            RECT 81.94 0.26 82.19 9.15 ; 
            RECT 21.79 6.17 21.96 6.34 ; 
            RECT 60.49 6.17 60.66 6.34 ; 
        LAYER met1 ;
            RECT 1.105 0.24 1.365 5.505 ; 
            RECT 2.395 0.24 2.655 5.505 ; 
            RECT 3.685 1.975 3.945 8.33 ; 
            RECT 3.685 8.01 3.945 8.33 ; 
            RECT 4.975 0.24 5.235 5.505 ; 
            RECT 6.265 1.975 6.525 8.33 ; 
            RECT 6.265 8.01 6.525 8.33 ; 
            RECT 7.555 0.24 7.815 5.505 ; 
            RECT 8.845 1.975 9.105 7.73 ; 
            RECT 8.845 7.41 9.105 7.73 ; 
            RECT 10.135 0.24 10.395 5.505 ; 
            RECT 11.425 1.975 11.685 8.33 ; 
            RECT 11.425 8.01 11.685 8.33 ; 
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
            RECT 42.385 1.975 42.645 8.33 ; 
            RECT 42.385 8.01 42.645 8.33 ; 
            RECT 43.675 0.24 43.935 5.505 ; 
            RECT 44.965 1.975 45.225 8.33 ; 
            RECT 44.965 8.01 45.225 8.33 ; 
            RECT 46.255 0.24 46.515 5.505 ; 
            RECT 47.545 1.975 47.805 8.33 ; 
            RECT 47.545 8.01 47.805 8.33 ; 
            RECT 48.835 0.24 49.095 5.505 ; 
            RECT 50.125 1.975 50.385 7.73 ; 
            RECT 50.125 7.41 50.385 7.73 ; 
            RECT 51.415 0.24 51.675 5.505 ; 
            RECT 52.705 1.975 52.965 8.33 ; 
            RECT 52.705 8.01 52.965 8.33 ; 
            RECT 53.995 0.24 54.255 5.505 ; 
            RECT 55.285 1.975 55.545 8.33 ; 
            RECT 55.285 8.01 55.545 8.33 ; 
            RECT 56.575 0.24 56.835 5.505 ; 
            RECT 57.865 1.975 58.125 8.33 ; 
            RECT 57.865 8.01 58.125 8.33 ; 
            RECT 59.155 0.24 59.415 5.505 ; 
            RECT 60.445 1.975 60.705 7.13 ; 
            RECT 60.445 6.81 60.705 7.13 ; 
            RECT 60.46 6.11 60.69 6.4 ; 
            RECT 61.735 0.24 61.995 5.505 ; 
            RECT 63.025 1.975 63.285 8.33 ; 
            RECT 63.025 8.01 63.285 8.33 ; 
            RECT 64.315 0.24 64.575 5.505 ; 
            RECT 65.605 1.975 65.865 8.33 ; 
            RECT 65.605 8.01 65.865 8.33 ; 
            RECT 66.895 0.24 67.155 5.505 ; 
            RECT 68.185 1.975 68.445 8.33 ; 
            RECT 68.185 8.01 68.445 8.33 ; 
            RECT 69.475 0.24 69.735 5.505 ; 
            RECT 70.765 1.975 71.025 8.33 ; 
            RECT 70.765 8.01 71.025 8.33 ; 
            RECT 72.055 0.24 72.315 5.505 ; 
            RECT 73.345 1.975 73.605 7.73 ; 
            RECT 73.345 7.41 73.605 7.73 ; 
            RECT 74.635 0.24 74.895 5.505 ; 
            RECT 75.925 1.975 76.185 8.33 ; 
            RECT 75.925 8.01 76.185 8.33 ; 
            RECT 77.215 0.24 77.475 5.505 ; 
            RECT 78.505 1.975 78.765 8.33 ; 
            RECT 78.505 8.01 78.765 8.33 ; 
            RECT 79.795 0.24 80.055 5.505 ; 
            RECT 81.085 0.24 81.345 5.505 ; 
        LAYER met2 ;
            RECT 3.655 8.04 3.975 8.3 ; 
            RECT 6.235 8.04 6.555 8.3 ; 
            RECT 8.815 7.44 9.135 7.7 ; 
            RECT 11.395 8.04 11.715 8.3 ; 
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
            RECT 42.355 8.04 42.675 8.3 ; 
            RECT 44.935 8.04 45.255 8.3 ; 
            RECT 47.515 8.04 47.835 8.3 ; 
            RECT 50.095 7.44 50.415 7.7 ; 
            RECT 52.675 8.04 52.995 8.3 ; 
            RECT 55.255 8.04 55.575 8.3 ; 
            RECT 57.835 8.04 58.155 8.3 ; 
            RECT 60.415 6.84 60.735 7.1 ; 
            RECT 62.995 8.04 63.315 8.3 ; 
            RECT 65.575 8.04 65.895 8.3 ; 
            RECT 68.155 8.04 68.475 8.3 ; 
            RECT 70.735 8.04 71.055 8.3 ; 
            RECT 73.315 7.44 73.635 7.7 ; 
            RECT 75.895 8.04 76.215 8.3 ; 
            RECT 78.475 8.04 78.795 8.3 ; 
    END 
END mirror_p_bias 
END LIBRARY 

