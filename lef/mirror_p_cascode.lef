VERSION 5.8 ; 
MACRO mirror_p_cascode
    CLASS BLOCK  ;
    FOREIGN mirror_p_cascode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 64.06 BY 10.79 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.06 8.2 36.275 8.5 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 8.095 8.8 32.135 9.1 ; 
        END 
    END OUT 
    PIN MIDDLE 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.885 4.92 30.345 5.22 ; 
        END 
    END MIDDLE 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 38.865 9.4 63 9.7 ; 
        END 
    END CG 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 63.82 0.53 ; 
                RECT 0.24 10.26 63.82 10.55 ; 
                RECT 0.24 0.24 0.53 10.55 ; 
                RECT 63.53 0.24 63.82 10.55 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 1.68 1.81 1.85 3.17 ; 
            RECT 3.47 1.81 3.64 3.17 ; 
            RECT 4.03 1.81 4.2 3.17 ; 
            RECT 5.82 1.81 5.99 3.17 ; 
            RECT 7.61 1.81 7.78 3.17 ; 
            RECT 8.17 1.81 8.34 3.17 ; 
            RECT 9.96 1.81 10.13 3.17 ; 
            RECT 11.75 1.81 11.92 3.17 ; 
            RECT 12.31 1.81 12.48 3.17 ; 
            RECT 14.1 1.81 14.27 3.17 ; 
            RECT 15.89 1.81 16.06 3.17 ; 
            RECT 16.45 1.81 16.62 3.17 ; 
            RECT 18.24 1.81 18.41 3.17 ; 
            RECT 20.03 1.81 20.2 3.17 ; 
            RECT 21.82 1.81 21.99 3.17 ; 
            RECT 23.61 1.81 23.78 3.17 ; 
            RECT 24.17 1.81 24.34 3.17 ; 
            RECT 25.96 1.81 26.13 3.17 ; 
            RECT 27.75 1.81 27.92 3.17 ; 
            RECT 28.31 1.81 28.48 3.17 ; 
            RECT 30.1 1.81 30.27 3.17 ; 
            RECT 31.89 1.81 32.06 3.17 ; 
            RECT 32.45 1.81 32.62 3.17 ; 
            RECT 34.24 1.81 34.41 3.17 ; 
            RECT 36.03 1.81 36.2 3.17 ; 
            RECT 36.59 1.81 36.76 3.17 ; 
            RECT 38.38 1.81 38.55 3.17 ; 
            RECT 49.68 1.81 49.85 3.17 ; 
            RECT 51.47 1.81 51.64 3.17 ; 
            RECT 1.68 6.37 1.85 7.73 ; 
            RECT 3.47 6.37 3.64 7.73 ; 
            RECT 4.03 6.37 4.2 7.73 ; 
            RECT 5.82 6.37 5.99 7.73 ; 
            RECT 7.61 6.37 7.78 7.73 ; 
            RECT 8.17 6.37 8.34 7.73 ; 
            RECT 9.96 6.37 10.13 7.73 ; 
            RECT 11.75 6.37 11.92 7.73 ; 
            RECT 12.31 6.37 12.48 7.73 ; 
            RECT 14.1 6.37 14.27 7.73 ; 
            RECT 15.89 6.37 16.06 7.73 ; 
            RECT 16.45 6.37 16.62 7.73 ; 
            RECT 18.24 6.37 18.41 7.73 ; 
            RECT 20.03 6.37 20.2 7.73 ; 
            RECT 21.82 6.37 21.99 7.73 ; 
            RECT 23.61 6.37 23.78 7.73 ; 
            RECT 24.17 6.37 24.34 7.73 ; 
            RECT 25.96 6.37 26.13 7.73 ; 
            RECT 27.75 6.37 27.92 7.73 ; 
            RECT 28.31 6.37 28.48 7.73 ; 
            RECT 30.1 6.37 30.27 7.73 ; 
            RECT 31.89 6.37 32.06 7.73 ; 
            RECT 32.45 6.37 32.62 7.73 ; 
            RECT 34.24 6.37 34.41 7.73 ; 
            RECT 36.03 6.37 36.2 7.73 ; 
            RECT 36.59 6.37 36.76 7.73 ; 
            RECT 38.38 6.37 38.55 7.73 ; 
            RECT 38.94 6.37 39.11 7.73 ; 
            RECT 40.73 6.37 40.9 7.73 ; 
            RECT 42.52 6.37 42.69 7.73 ; 
            RECT 44.31 6.37 44.48 7.73 ; 
            RECT 46.1 6.37 46.27 7.73 ; 
            RECT 47.89 6.37 48.06 7.73 ; 
            RECT 49.68 6.37 49.85 7.73 ; 
            RECT 51.47 6.37 51.64 7.73 ; 
            RECT 53.26 6.37 53.43 7.73 ; 
            RECT 55.05 6.37 55.22 7.73 ; 
            RECT 56.84 6.37 57.01 7.73 ; 
            RECT 58.63 6.37 58.8 7.73 ; 
            RECT 60.42 6.37 60.59 7.73 ; 
            RECT 62.21 6.37 62.38 7.73 ; 
            RECT 4.26 3.67 35.97 3.84 ; 
            RECT 49.91 3.67 51.41 3.84 ; 
            RECT 4.26 5.7 62.15 5.87 ; 
            RECT 1.68 1.105 1.85 3.17 ; 
            RECT 38.38 1.105 38.55 3.17 ; 
            RECT 1.68 6.37 1.85 8.435 ; 
            RECT 38.38 6.37 38.55 8.435 ; 
            RECT 1.135 3.67 35.97 3.84 ; 
            RECT 1.135 3.67 1.305 3.84 ; 
            RECT 49.91 3.67 62.925 3.84 ; 
            RECT 4.26 5.7 62.925 5.87 ; 
            RECT 62.755 3.67 62.925 3.84 ; 
            RECT 62.755 5.7 62.925 5.87 ; 
            RECT 0.26 0.26 63.8 0.51 ; 
            RECT 0.26 10.28 63.8 10.53 ; 
            RECT 0.26 0.26 0.51 10.53 ; 
            RECT 63.55 0.26 63.8 10.53 ; 
        LAYER met1 ;
            RECT 1.105 3.61 1.335 3.9 ; 
            RECT 1.09 3.61 1.35 8.51 ; 
            RECT 1.09 8.19 1.35 8.51 ; 
            RECT 62.725 3.61 62.955 3.9 ; 
            RECT 62.725 5.64 62.955 5.93 ; 
            RECT 62.71 3.61 62.97 9.71 ; 
            RECT 62.71 9.39 62.97 9.71 ; 
            RECT 1.635 0.24 1.895 3.175 ; 
            RECT 3.425 0.24 3.685 3.175 ; 
            RECT 3.985 0.24 4.245 3.175 ; 
            RECT 5.775 1.805 6.035 7.735 ; 
            RECT 5.775 4.31 6.035 4.63 ; 
            RECT 7.565 0.24 7.825 3.175 ; 
            RECT 8.125 0.24 8.385 3.175 ; 
            RECT 9.915 1.805 10.175 7.735 ; 
            RECT 9.915 4.91 10.175 5.23 ; 
            RECT 11.705 0.24 11.965 3.175 ; 
            RECT 12.265 0.24 12.525 3.175 ; 
            RECT 14.055 1.805 14.315 7.735 ; 
            RECT 14.055 4.31 14.315 4.63 ; 
            RECT 15.845 0.24 16.105 3.175 ; 
            RECT 16.405 0.24 16.665 3.175 ; 
            RECT 18.195 1.805 18.455 7.735 ; 
            RECT 18.195 4.91 18.455 5.23 ; 
            RECT 19.985 0.24 20.245 3.175 ; 
            RECT 21.775 1.805 22.035 7.735 ; 
            RECT 21.775 4.91 22.035 5.23 ; 
            RECT 23.565 0.24 23.825 3.175 ; 
            RECT 24.125 0.24 24.385 3.175 ; 
            RECT 25.915 1.805 26.175 7.735 ; 
            RECT 25.915 4.31 26.175 4.63 ; 
            RECT 27.705 0.24 27.965 3.175 ; 
            RECT 28.265 0.24 28.525 3.175 ; 
            RECT 30.055 1.805 30.315 7.735 ; 
            RECT 30.055 4.91 30.315 5.23 ; 
            RECT 31.845 0.24 32.105 3.175 ; 
            RECT 32.405 0.24 32.665 3.175 ; 
            RECT 34.195 1.805 34.455 7.735 ; 
            RECT 34.195 4.31 34.455 4.63 ; 
            RECT 35.985 0.24 36.245 3.175 ; 
            RECT 36.545 0.24 36.805 3.175 ; 
            RECT 38.335 0.24 38.595 3.175 ; 
            RECT 49.635 0.24 49.895 3.175 ; 
            RECT 51.425 1.805 51.685 4.63 ; 
            RECT 51.425 4.31 51.685 4.63 ; 
            RECT 1.635 6.365 1.895 10.55 ; 
            RECT 3.425 6.365 3.685 10.55 ; 
            RECT 3.985 6.365 4.245 8.51 ; 
            RECT 3.985 8.19 4.245 8.51 ; 
            RECT 7.565 6.365 7.825 8.51 ; 
            RECT 7.565 8.19 7.825 8.51 ; 
            RECT 8.125 6.365 8.385 9.11 ; 
            RECT 8.125 8.79 8.385 9.11 ; 
            RECT 11.705 6.365 11.965 9.11 ; 
            RECT 11.705 8.79 11.965 9.11 ; 
            RECT 12.265 6.365 12.525 8.51 ; 
            RECT 12.265 8.19 12.525 8.51 ; 
            RECT 15.845 6.365 16.105 8.51 ; 
            RECT 15.845 8.19 16.105 8.51 ; 
            RECT 16.405 6.365 16.665 9.11 ; 
            RECT 16.405 8.79 16.665 9.11 ; 
            RECT 19.985 6.365 20.245 9.11 ; 
            RECT 19.985 8.79 20.245 9.11 ; 
            RECT 23.565 6.365 23.825 9.11 ; 
            RECT 23.565 8.79 23.825 9.11 ; 
            RECT 24.125 6.365 24.385 8.51 ; 
            RECT 24.125 8.19 24.385 8.51 ; 
            RECT 27.705 6.365 27.965 8.51 ; 
            RECT 27.705 8.19 27.965 8.51 ; 
            RECT 28.265 6.365 28.525 9.11 ; 
            RECT 28.265 8.79 28.525 9.11 ; 
            RECT 31.845 6.365 32.105 9.11 ; 
            RECT 31.845 8.79 32.105 9.11 ; 
            RECT 32.405 6.365 32.665 8.51 ; 
            RECT 32.405 8.19 32.665 8.51 ; 
            RECT 35.985 6.365 36.245 8.51 ; 
            RECT 35.985 8.19 36.245 8.51 ; 
            RECT 36.545 6.365 36.805 10.55 ; 
            RECT 38.335 6.365 38.595 10.55 ; 
            RECT 38.895 6.365 39.155 9.71 ; 
            RECT 38.895 9.39 39.155 9.71 ; 
            RECT 40.685 4.91 40.945 7.735 ; 
            RECT 40.685 4.91 40.945 5.23 ; 
            RECT 42.475 6.365 42.735 9.71 ; 
            RECT 42.475 9.39 42.735 9.71 ; 
            RECT 44.265 4.91 44.525 7.735 ; 
            RECT 44.265 4.91 44.525 5.23 ; 
            RECT 46.055 6.365 46.315 9.71 ; 
            RECT 46.055 9.39 46.315 9.71 ; 
            RECT 47.845 4.91 48.105 7.735 ; 
            RECT 47.845 4.91 48.105 5.23 ; 
            RECT 49.635 6.365 49.895 9.71 ; 
            RECT 49.635 9.39 49.895 9.71 ; 
            RECT 51.425 4.91 51.685 7.735 ; 
            RECT 51.425 4.91 51.685 5.23 ; 
            RECT 53.215 6.365 53.475 9.71 ; 
            RECT 53.215 9.39 53.475 9.71 ; 
            RECT 55.005 4.91 55.265 7.735 ; 
            RECT 55.005 4.91 55.265 5.23 ; 
            RECT 56.795 6.365 57.055 9.71 ; 
            RECT 56.795 9.39 57.055 9.71 ; 
            RECT 58.585 4.91 58.845 7.735 ; 
            RECT 58.585 4.91 58.845 5.23 ; 
            RECT 60.375 6.365 60.635 9.71 ; 
            RECT 60.375 9.39 60.635 9.71 ; 
            RECT 62.165 4.91 62.425 7.735 ; 
            RECT 62.165 4.91 62.425 5.23 ; 
        LAYER met2 ;
            RECT 1.06 8.22 1.38 8.48 ; 
            RECT 62.68 9.42 63 9.68 ; 
            RECT 5.745 4.34 6.065 4.6 ; 
            RECT 9.885 4.94 10.205 5.2 ; 
            RECT 14.025 4.34 14.345 4.6 ; 
            RECT 18.165 4.94 18.485 5.2 ; 
            RECT 21.745 4.94 22.065 5.2 ; 
            RECT 25.885 4.34 26.205 4.6 ; 
            RECT 30.025 4.94 30.345 5.2 ; 
            RECT 34.165 4.34 34.485 4.6 ; 
            RECT 51.395 4.34 51.715 4.6 ; 
            RECT 3.955 8.22 4.275 8.48 ; 
            RECT 7.535 8.22 7.855 8.48 ; 
            RECT 8.095 8.82 8.415 9.08 ; 
            RECT 11.675 8.82 11.995 9.08 ; 
            RECT 12.235 8.22 12.555 8.48 ; 
            RECT 15.815 8.22 16.135 8.48 ; 
            RECT 16.375 8.82 16.695 9.08 ; 
            RECT 19.955 8.82 20.275 9.08 ; 
            RECT 23.535 8.82 23.855 9.08 ; 
            RECT 24.095 8.22 24.415 8.48 ; 
            RECT 27.675 8.22 27.995 8.48 ; 
            RECT 28.235 8.82 28.555 9.08 ; 
            RECT 31.815 8.82 32.135 9.08 ; 
            RECT 32.375 8.22 32.695 8.48 ; 
            RECT 35.955 8.22 36.275 8.48 ; 
            RECT 38.865 9.42 39.185 9.68 ; 
            RECT 40.655 4.94 40.975 5.2 ; 
            RECT 42.445 9.42 42.765 9.68 ; 
            RECT 44.235 4.94 44.555 5.2 ; 
            RECT 46.025 9.42 46.345 9.68 ; 
            RECT 47.815 4.94 48.135 5.2 ; 
            RECT 49.605 9.42 49.925 9.68 ; 
            RECT 51.395 4.94 51.715 5.2 ; 
            RECT 53.185 9.42 53.505 9.68 ; 
            RECT 54.975 4.94 55.295 5.2 ; 
            RECT 56.765 9.42 57.085 9.68 ; 
            RECT 58.555 4.94 58.875 5.2 ; 
            RECT 60.345 9.42 60.665 9.68 ; 
            RECT 62.135 4.94 62.455 5.2 ; 
            RECT 5.745 4.32 34.485 4.62 ; 
            RECT 40.655 4.32 62.455 5.22 ; 
    END 
END mirror_p_cascode 
END LIBRARY 

