VERSION 5.8 ; 
MACRO mirror_p_cascode
    CLASS BLOCK  ;
    FOREIGN mirror_p_cascode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 38.39 BY 15.79 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.06 13.2 24.215 13.5 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.595 13.8 19.075 14.1 ; 
        END 
    END OUT 
    PIN MIDDLE 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 11.885 7.42 16.785 7.72 ; 
        END 
    END MIDDLE 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 27.305 14.4 37.33 14.7 ; 
        END 
    END CG 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 38.15 0.53 ; 
                RECT 0.24 15.26 38.15 15.55 ; 
                RECT 0.24 0.24 0.53 15.55 ; 
                RECT 37.86 0.24 38.15 15.55 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 1.68 1.87 1.85 5.61 ; 
            RECT 3.97 1.87 4.14 5.61 ; 
            RECT 4.53 1.87 4.7 5.61 ; 
            RECT 6.82 1.87 6.99 5.61 ; 
            RECT 9.11 1.87 9.28 5.61 ; 
            RECT 9.67 1.87 9.84 5.61 ; 
            RECT 11.96 1.87 12.13 5.61 ; 
            RECT 14.25 1.87 14.42 5.61 ; 
            RECT 16.54 1.87 16.71 5.61 ; 
            RECT 18.83 1.87 19 5.61 ; 
            RECT 19.39 1.87 19.56 5.61 ; 
            RECT 21.68 1.87 21.85 5.61 ; 
            RECT 23.97 1.87 24.14 5.61 ; 
            RECT 24.53 1.87 24.7 5.61 ; 
            RECT 26.82 1.87 26.99 5.61 ; 
            RECT 30.815 1.87 30.985 5.61 ; 
            RECT 33.105 1.87 33.275 5.61 ; 
            RECT 1.68 8.93 1.85 12.67 ; 
            RECT 3.97 8.93 4.14 12.67 ; 
            RECT 4.53 8.93 4.7 12.67 ; 
            RECT 6.82 8.93 6.99 12.67 ; 
            RECT 9.11 8.93 9.28 12.67 ; 
            RECT 9.67 8.93 9.84 12.67 ; 
            RECT 11.96 8.93 12.13 12.67 ; 
            RECT 14.25 8.93 14.42 12.67 ; 
            RECT 16.54 8.93 16.71 12.67 ; 
            RECT 18.83 8.93 19 12.67 ; 
            RECT 19.39 8.93 19.56 12.67 ; 
            RECT 21.68 8.93 21.85 12.67 ; 
            RECT 23.97 8.93 24.14 12.67 ; 
            RECT 24.53 8.93 24.7 12.67 ; 
            RECT 26.82 8.93 26.99 12.67 ; 
            RECT 27.38 8.93 27.55 12.67 ; 
            RECT 29.67 8.93 29.84 12.67 ; 
            RECT 31.96 8.93 32.13 12.67 ; 
            RECT 34.25 8.93 34.42 12.67 ; 
            RECT 36.54 8.93 36.71 12.67 ; 
            RECT 4.76 6.17 23.91 6.34 ; 
            RECT 31.045 6.17 33.045 6.34 ; 
            RECT 4.76 8.2 36.48 8.37 ; 
            RECT 1.68 1.105 1.85 5.61 ; 
            RECT 26.82 1.105 26.99 5.61 ; 
            RECT 1.68 8.93 1.85 13.435 ; 
            RECT 26.82 8.93 26.99 13.435 ; 
            RECT 1.135 6.17 23.91 6.34 ; 
            RECT 1.135 6.17 1.305 6.34 ; 
            RECT 31.045 6.17 37.255 6.34 ; 
            RECT 4.76 8.2 37.255 8.37 ; 
            RECT 37.085 6.17 37.255 6.34 ; 
            RECT 37.085 8.2 37.255 8.37 ; 
            RECT 0.26 0.26 38.13 0.51 ; 
            RECT 0.26 15.28 38.13 15.53 ; 
            RECT 0.26 0.26 0.51 15.53 ; 
            RECT 37.88 0.26 38.13 15.53 ; 
        LAYER met1 ;
            RECT 1.105 6.11 1.335 6.4 ; 
            RECT 1.09 6.11 1.35 13.51 ; 
            RECT 1.09 13.19 1.35 13.51 ; 
            RECT 37.055 6.11 37.285 6.4 ; 
            RECT 37.055 8.14 37.285 8.43 ; 
            RECT 37.04 6.11 37.3 14.71 ; 
            RECT 37.04 14.39 37.3 14.71 ; 
            RECT 1.635 0.24 1.895 5.505 ; 
            RECT 3.925 0.24 4.185 5.505 ; 
            RECT 4.485 0.24 4.745 5.505 ; 
            RECT 6.775 1.975 7.035 12.565 ; 
            RECT 6.775 6.81 7.035 7.13 ; 
            RECT 9.065 0.24 9.325 5.505 ; 
            RECT 9.625 0.24 9.885 5.505 ; 
            RECT 11.915 1.975 12.175 12.565 ; 
            RECT 11.915 7.41 12.175 7.73 ; 
            RECT 14.205 0.24 14.465 5.505 ; 
            RECT 16.495 1.975 16.755 12.565 ; 
            RECT 16.495 7.41 16.755 7.73 ; 
            RECT 18.785 0.24 19.045 5.505 ; 
            RECT 19.345 0.24 19.605 5.505 ; 
            RECT 21.635 1.975 21.895 12.565 ; 
            RECT 21.635 6.81 21.895 7.13 ; 
            RECT 23.925 0.24 24.185 5.505 ; 
            RECT 24.485 0.24 24.745 5.505 ; 
            RECT 26.775 0.24 27.035 5.505 ; 
            RECT 30.77 0.24 31.03 5.505 ; 
            RECT 33.06 1.975 33.32 7.13 ; 
            RECT 33.06 6.81 33.32 7.13 ; 
            RECT 1.635 9.035 1.895 15.55 ; 
            RECT 3.925 9.035 4.185 15.55 ; 
            RECT 4.485 9.035 4.745 13.51 ; 
            RECT 4.485 13.19 4.745 13.51 ; 
            RECT 9.065 9.035 9.325 13.51 ; 
            RECT 9.065 13.19 9.325 13.51 ; 
            RECT 9.625 9.035 9.885 14.11 ; 
            RECT 9.625 13.79 9.885 14.11 ; 
            RECT 14.205 9.035 14.465 14.11 ; 
            RECT 14.205 13.79 14.465 14.11 ; 
            RECT 18.785 9.035 19.045 14.11 ; 
            RECT 18.785 13.79 19.045 14.11 ; 
            RECT 19.345 9.035 19.605 13.51 ; 
            RECT 19.345 13.19 19.605 13.51 ; 
            RECT 23.925 9.035 24.185 13.51 ; 
            RECT 23.925 13.19 24.185 13.51 ; 
            RECT 24.485 9.035 24.745 15.55 ; 
            RECT 26.775 9.035 27.035 15.55 ; 
            RECT 27.335 9.035 27.595 14.71 ; 
            RECT 27.335 14.39 27.595 14.71 ; 
            RECT 29.625 7.41 29.885 12.565 ; 
            RECT 29.625 7.41 29.885 7.73 ; 
            RECT 31.915 9.035 32.175 14.71 ; 
            RECT 31.915 14.39 32.175 14.71 ; 
            RECT 34.205 7.41 34.465 12.565 ; 
            RECT 34.205 7.41 34.465 7.73 ; 
            RECT 36.495 9.035 36.755 14.71 ; 
            RECT 36.495 14.39 36.755 14.71 ; 
        LAYER met2 ;
            RECT 1.06 13.22 1.38 13.48 ; 
            RECT 37.01 14.42 37.33 14.68 ; 
            RECT 6.745 6.84 7.065 7.1 ; 
            RECT 11.885 7.44 12.205 7.7 ; 
            RECT 16.465 7.44 16.785 7.7 ; 
            RECT 21.605 6.84 21.925 7.1 ; 
            RECT 33.03 6.84 33.35 7.1 ; 
            RECT 4.455 13.22 4.775 13.48 ; 
            RECT 9.035 13.22 9.355 13.48 ; 
            RECT 9.595 13.82 9.915 14.08 ; 
            RECT 14.175 13.82 14.495 14.08 ; 
            RECT 18.755 13.82 19.075 14.08 ; 
            RECT 19.315 13.22 19.635 13.48 ; 
            RECT 23.895 13.22 24.215 13.48 ; 
            RECT 27.305 14.42 27.625 14.68 ; 
            RECT 29.595 7.44 29.915 7.7 ; 
            RECT 31.885 14.42 32.205 14.68 ; 
            RECT 34.175 7.44 34.495 7.7 ; 
            RECT 36.465 14.42 36.785 14.68 ; 
            RECT 6.745 6.82 21.925 7.12 ; 
            RECT 29.595 6.82 34.495 7.72 ; 
    END 
END mirror_p_cascode 
END LIBRARY 

