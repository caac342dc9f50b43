VERSION 5.8 ; 
MACRO mirror_p_two_rows_wide
    CLASS BLOCK  ;
    FOREIGN mirror_p_two_rows_wide 0 0 ;
    ORIGIN 0 0 ;
    SIZE 10.04 BY 38.54 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 5.505 18.82 5.825 19.12 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.655 19.42 6.385 19.72 ; 
        END 
    END OUT 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.24 0.24 9.8 0.53 ; 
                RECT 0.24 38.01 9.8 38.3 ; 
                RECT 0.24 0.24 0.53 38.3 ; 
                RECT 9.51 0.24 9.8 38.3 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 1.15 1.75 1.32 17.73 ; 
            RECT 2.44 1.75 2.61 17.73 ; 
            RECT 3.73 1.75 3.9 17.73 ; 
            RECT 4.29 1.75 4.46 17.73 ; 
            RECT 5.58 1.75 5.75 17.73 ; 
            RECT 6.14 1.75 6.31 17.73 ; 
            RECT 7.43 1.75 7.6 17.73 ; 
            RECT 8.72 1.75 8.89 17.73 ; 
            RECT 1.15 20.81 1.32 36.79 ; 
            RECT 2.44 20.81 2.61 36.79 ; 
            RECT 3.73 20.81 3.9 36.79 ; 
            RECT 4.29 20.81 4.46 36.79 ; 
            RECT 5.58 20.81 5.75 36.79 ; 
            RECT 6.14 20.81 6.31 36.79 ; 
            RECT 7.43 20.81 7.6 36.79 ; 
            RECT 8.72 20.81 8.89 36.79 ; 
            RECT 2.67 18.17 7.37 18.34 ; 
            RECT 2.67 20.2 7.37 20.37 ; 
            RECT 1.15 1.105 1.32 17.73 ; 
            RECT 8.72 1.105 8.89 17.73 ; 
            RECT 1.15 20.81 1.32 37.435 ; 
            RECT 8.72 20.81 8.89 37.435 ; 
            RECT 0.26 0.26 9.78 0.51 ; 
            RECT 0.26 38.03 9.78 38.28 ; 
            RECT 0.26 0.26 0.51 38.28 ; 
            RECT 9.53 0.26 9.78 38.28 ; 
            RECT 0.26 19.145 9.78 19.395 ; 
            RECT 5.58 18.17 5.75 18.34 ; 
            RECT 5.58 20.2 5.75 20.37 ; 
        LAYER met1 ;
            RECT 1.105 0.24 1.365 17.625 ; 
            RECT 2.395 0.24 2.655 17.625 ; 
            RECT 3.685 1.855 3.945 19.73 ; 
            RECT 3.685 19.41 3.945 19.73 ; 
            RECT 4.245 0.24 4.505 17.625 ; 
            RECT 5.535 1.855 5.795 19.13 ; 
            RECT 5.535 18.81 5.795 19.13 ; 
            RECT 5.55 18.11 5.78 18.4 ; 
            RECT 6.095 1.855 6.355 19.73 ; 
            RECT 6.095 19.41 6.355 19.73 ; 
            RECT 7.385 0.24 7.645 17.625 ; 
            RECT 8.675 0.24 8.935 17.625 ; 
            RECT 1.105 20.915 1.365 38.3 ; 
            RECT 2.395 20.915 2.655 38.3 ; 
            RECT 3.685 19.41 3.945 36.685 ; 
            RECT 4.245 20.915 4.505 38.3 ; 
            RECT 5.535 18.81 5.795 36.685 ; 
            RECT 5.55 20.14 5.78 20.43 ; 
            RECT 6.095 19.41 6.355 36.685 ; 
            RECT 7.385 20.915 7.645 38.3 ; 
            RECT 8.675 20.915 8.935 38.3 ; 
        LAYER met2 ;
            RECT 3.655 19.44 3.975 19.7 ; 
            RECT 5.505 18.84 5.825 19.1 ; 
            RECT 6.065 19.44 6.385 19.7 ; 
    END 
END mirror_p_two_rows_wide 
END LIBRARY 

