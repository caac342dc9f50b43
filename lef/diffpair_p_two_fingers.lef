VERSION 5.8 ; 
MACRO diffpair_p_two_fingers
    CLASS BLOCK  ;
    FOREIGN diffpair_p_two_fingers 0 0 ;
    ORIGIN 0 0 ;
    SIZE 14.02 BY 12 ;
    PIN D1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 11.64 9.39 11.9 9.71 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 12.14 9.99 12.4 10.31 ; 
        END 
    END D2 
    PIN G1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.59 8.675 1.85 8.995 ; 
        END 
    END G1 
    PIN G2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.09 1.115 1.35 1.435 ; 
        END 
    END G2 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 12.64 10.59 12.9 10.91 ; 
        END 
    END S 
    OBS 
        LAYER li1 ;
            RECT 2.23 2.455 2.4 8.235 ; 
            RECT 3.52 2.455 3.69 8.235 ; 
            RECT 4.08 2.455 4.25 8.235 ; 
            RECT 5.37 2.455 5.54 8.235 ; 
            RECT 6.66 2.455 6.83 8.235 ; 
            RECT 7.95 2.455 8.12 8.235 ; 
            RECT 9.24 2.455 9.41 8.235 ; 
            RECT 9.8 2.455 9.97 8.235 ; 
            RECT 11.09 2.455 11.26 8.235 ; 
            RECT 4.31 8.75 9.18 8.92 ; 
            RECT 1.635 8.75 9.18 8.92 ; 
            RECT 1.635 8.75 1.805 8.92 ; 
            RECT 5.6 1.19 7.89 1.36 ; 
            RECT 1.135 1.19 7.89 1.36 ; 
            RECT 1.135 1.19 1.305 1.36 ; 
            RECT 2.23 1.735 2.4 8.235 ; 
            RECT 11.09 1.735 11.26 8.235 ; 
            RECT 0.26 0.26 13.76 0.51 ; 
            RECT 0.26 11.49 13.76 11.74 ; 
            RECT 0.26 0.26 0.51 11.74 ; 
            RECT 13.51 0.26 13.76 11.74 ; 
        LAYER met1 ;
            RECT 1.605 8.69 1.835 8.98 ; 
            RECT 1.105 1.13 1.335 1.42 ; 
            RECT 2.185 2.5 2.445 10.91 ; 
            RECT 2.185 10.59 2.445 10.91 ; 
            RECT 3.475 2.5 3.735 10.91 ; 
            RECT 3.475 10.59 3.735 10.91 ; 
            RECT 4.035 2.5 4.295 9.71 ; 
            RECT 4.035 9.39 4.295 9.71 ; 
            RECT 5.325 2.5 5.585 10.91 ; 
            RECT 5.325 10.59 5.585 10.91 ; 
            RECT 6.615 2.5 6.875 10.31 ; 
            RECT 6.615 9.99 6.875 10.31 ; 
            RECT 7.905 2.5 8.165 10.91 ; 
            RECT 7.905 10.59 8.165 10.91 ; 
            RECT 9.195 2.5 9.455 9.71 ; 
            RECT 9.195 9.39 9.455 9.71 ; 
            RECT 9.755 2.5 10.015 10.91 ; 
            RECT 9.755 10.59 10.015 10.91 ; 
            RECT 11.045 2.5 11.305 10.91 ; 
            RECT 11.045 10.59 11.305 10.91 ; 
            RECT 0.24 0.24 13.78 0.53 ; 
            RECT 0.24 11.47 13.78 11.76 ; 
            RECT 0.24 0.24 0.53 11.76 ; 
            RECT 13.49 0.24 13.78 11.76 ; 
            RECT 12.64 0.24 12.9 10.91 ; 
        LAYER met2 ;
            RECT 2.155 10.62 2.475 10.88 ; 
            RECT 3.445 10.62 3.765 10.88 ; 
            RECT 4.005 9.42 4.325 9.68 ; 
            RECT 5.295 10.62 5.615 10.88 ; 
            RECT 6.585 10.02 6.905 10.28 ; 
            RECT 7.875 10.62 8.195 10.88 ; 
            RECT 9.165 9.42 9.485 9.68 ; 
            RECT 9.725 10.62 10.045 10.88 ; 
            RECT 11.015 10.62 11.335 10.88 ; 
            RECT 4.005 9.4 11.93 9.7 ; 
            RECT 11.61 9.42 11.93 9.68 ; 
            RECT 6.585 10 12.43 10.3 ; 
            RECT 12.11 10.02 12.43 10.28 ; 
            RECT 2.155 10.6 12.93 10.9 ; 
            RECT 12.61 10.62 12.93 10.88 ; 
    END 
END diffpair_p_two_fingers 
END LIBRARY 

