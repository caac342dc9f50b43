VERSION 5.8 ; 
MACRO diffpair_p_folded
    CLASS BLOCK  ;
    FOREIGN diffpair_p_folded 0 0 ;
    ORIGIN 0 0 ;
    SIZE 19.02 BY 30.17 ;
    PIN D1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 16.64 13.44 16.9 27.88 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 17.14 14.04 17.4 28.48 ; 
        END 
    END D2 
    PIN G1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.59 12.725 1.85 27.165 ; 
        END 
    END G1 
    PIN G2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.09 1.115 1.35 15.555 ; 
        END 
    END G2 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 17.64 14.64 17.9 29.08 ; 
        END 
    END S 
    OBS 
        LAYER li1 ;
            RECT 2.23 2.44 2.4 12.3 ; 
            RECT 3.22 2.44 3.39 12.3 ; 
            RECT 4.21 2.44 4.38 12.3 ; 
            RECT 5.2 2.44 5.37 12.3 ; 
            RECT 6.19 2.44 6.36 12.3 ; 
            RECT 7.18 2.44 7.35 12.3 ; 
            RECT 8.17 2.44 8.34 12.3 ; 
            RECT 9.16 2.44 9.33 12.3 ; 
            RECT 10.15 2.44 10.32 12.3 ; 
            RECT 11.14 2.44 11.31 12.3 ; 
            RECT 12.13 2.44 12.3 12.3 ; 
            RECT 13.12 2.44 13.29 12.3 ; 
            RECT 14.11 2.44 14.28 12.3 ; 
            RECT 15.1 2.44 15.27 12.3 ; 
            RECT 16.09 2.44 16.26 12.3 ; 
            RECT 2.23 16.56 2.4 26.42 ; 
            RECT 3.22 16.56 3.39 26.42 ; 
            RECT 4.21 16.56 4.38 26.42 ; 
            RECT 5.2 16.56 5.37 26.42 ; 
            RECT 6.19 16.56 6.36 26.42 ; 
            RECT 7.18 16.56 7.35 26.42 ; 
            RECT 8.17 16.56 8.34 26.42 ; 
            RECT 9.16 16.56 9.33 26.42 ; 
            RECT 10.15 16.56 10.32 26.42 ; 
            RECT 11.14 16.56 11.31 26.42 ; 
            RECT 12.13 16.56 12.3 26.42 ; 
            RECT 13.12 16.56 13.29 26.42 ; 
            RECT 14.11 16.56 14.28 26.42 ; 
            RECT 15.1 16.56 15.27 26.42 ; 
            RECT 16.09 16.56 16.26 26.42 ; 
            RECT 3.45 12.8 13.06 12.97 ; 
            RECT 1.635 12.8 13.06 12.97 ; 
            RECT 1.635 12.8 1.805 12.97 ; 
            RECT 5.43 1.19 15.04 1.36 ; 
            RECT 1.135 1.19 15.04 1.36 ; 
            RECT 1.135 1.19 1.305 1.36 ; 
            RECT 2.23 1.735 2.4 12.3 ; 
            RECT 16.09 1.735 16.26 12.3 ; 
            RECT 5.43 26.92 15.04 27.09 ; 
            RECT 1.635 26.92 15.04 27.09 ; 
            RECT 1.635 26.92 1.805 27.09 ; 
            RECT 3.45 15.31 13.06 15.48 ; 
            RECT 1.135 15.31 13.06 15.48 ; 
            RECT 1.135 15.31 1.305 15.48 ; 
            RECT 2.23 15.855 2.4 26.42 ; 
            RECT 16.09 15.855 16.26 26.42 ; 
            RECT 0.26 0.26 18.76 0.51 ; 
            RECT 0.26 29.66 18.76 29.91 ; 
            RECT 0.26 0.26 0.51 29.91 ; 
            RECT 18.51 0.26 18.76 29.91 ; 
        LAYER met1 ;
            RECT 1.605 12.74 1.835 13.03 ; 
            RECT 1.105 1.13 1.335 1.42 ; 
            RECT 2.185 2.545 2.445 14.96 ; 
            RECT 2.185 14.64 2.445 14.96 ; 
            RECT 3.175 2.545 3.435 14.96 ; 
            RECT 3.175 14.64 3.435 14.96 ; 
            RECT 4.165 2.545 4.425 13.76 ; 
            RECT 4.165 13.44 4.425 13.76 ; 
            RECT 5.155 2.545 5.415 14.96 ; 
            RECT 5.155 14.64 5.415 14.96 ; 
            RECT 6.145 2.545 6.405 14.36 ; 
            RECT 6.145 14.04 6.405 14.36 ; 
            RECT 7.135 2.545 7.395 14.96 ; 
            RECT 7.135 14.64 7.395 14.96 ; 
            RECT 8.125 2.545 8.385 14.36 ; 
            RECT 8.125 14.04 8.385 14.36 ; 
            RECT 9.115 2.545 9.375 14.96 ; 
            RECT 9.115 14.64 9.375 14.96 ; 
            RECT 10.105 2.545 10.365 13.76 ; 
            RECT 10.105 13.44 10.365 13.76 ; 
            RECT 11.095 2.545 11.355 14.96 ; 
            RECT 11.095 14.64 11.355 14.96 ; 
            RECT 12.085 2.545 12.345 13.76 ; 
            RECT 12.085 13.44 12.345 13.76 ; 
            RECT 13.075 2.545 13.335 14.96 ; 
            RECT 13.075 14.64 13.335 14.96 ; 
            RECT 14.065 2.545 14.325 14.36 ; 
            RECT 14.065 14.04 14.325 14.36 ; 
            RECT 15.055 2.545 15.315 14.96 ; 
            RECT 15.055 14.64 15.315 14.96 ; 
            RECT 16.045 2.545 16.305 14.96 ; 
            RECT 16.045 14.64 16.305 14.96 ; 
            RECT 16.64 13.44 16.9 13.76 ; 
            RECT 17.14 14.04 17.4 14.36 ; 
            RECT 17.64 14.64 17.9 14.96 ; 
            RECT 1.605 26.86 1.835 27.15 ; 
            RECT 1.105 15.25 1.335 15.54 ; 
            RECT 2.185 16.665 2.445 29.08 ; 
            RECT 2.185 28.76 2.445 29.08 ; 
            RECT 3.175 16.665 3.435 29.08 ; 
            RECT 3.175 28.76 3.435 29.08 ; 
            RECT 4.165 16.665 4.425 28.48 ; 
            RECT 4.165 28.16 4.425 28.48 ; 
            RECT 5.155 16.665 5.415 29.08 ; 
            RECT 5.155 28.76 5.415 29.08 ; 
            RECT 6.145 16.665 6.405 27.88 ; 
            RECT 6.145 27.56 6.405 27.88 ; 
            RECT 7.135 16.665 7.395 29.08 ; 
            RECT 7.135 28.76 7.395 29.08 ; 
            RECT 8.125 16.665 8.385 27.88 ; 
            RECT 8.125 27.56 8.385 27.88 ; 
            RECT 9.115 16.665 9.375 29.08 ; 
            RECT 9.115 28.76 9.375 29.08 ; 
            RECT 10.105 16.665 10.365 28.48 ; 
            RECT 10.105 28.16 10.365 28.48 ; 
            RECT 11.095 16.665 11.355 29.08 ; 
            RECT 11.095 28.76 11.355 29.08 ; 
            RECT 12.085 16.665 12.345 28.48 ; 
            RECT 12.085 28.16 12.345 28.48 ; 
            RECT 13.075 16.665 13.335 29.08 ; 
            RECT 13.075 28.76 13.335 29.08 ; 
            RECT 14.065 16.665 14.325 27.88 ; 
            RECT 14.065 27.56 14.325 27.88 ; 
            RECT 15.055 16.665 15.315 29.08 ; 
            RECT 15.055 28.76 15.315 29.08 ; 
            RECT 16.045 16.665 16.305 29.08 ; 
            RECT 16.045 28.76 16.305 29.08 ; 
            RECT 16.64 27.56 16.9 27.88 ; 
            RECT 17.14 28.16 17.4 28.48 ; 
            RECT 17.64 28.76 17.9 29.08 ; 
            RECT 0.24 0.24 18.78 0.53 ; 
            RECT 0.24 29.64 18.78 29.93 ; 
            RECT 0.24 0.24 0.53 29.93 ; 
            RECT 18.49 0.24 18.78 29.93 ; 
            RECT 17.64 0.24 17.9 29.08 ; 
        LAYER met2 ;
            RECT 2.155 14.67 2.475 14.93 ; 
            RECT 3.145 14.67 3.465 14.93 ; 
            RECT 4.135 13.47 4.455 13.73 ; 
            RECT 5.125 14.67 5.445 14.93 ; 
            RECT 6.115 14.07 6.435 14.33 ; 
            RECT 7.105 14.67 7.425 14.93 ; 
            RECT 8.095 14.07 8.415 14.33 ; 
            RECT 9.085 14.67 9.405 14.93 ; 
            RECT 10.075 13.47 10.395 13.73 ; 
            RECT 11.065 14.67 11.385 14.93 ; 
            RECT 12.055 13.47 12.375 13.73 ; 
            RECT 13.045 14.67 13.365 14.93 ; 
            RECT 14.035 14.07 14.355 14.33 ; 
            RECT 15.025 14.67 15.345 14.93 ; 
            RECT 16.015 14.67 16.335 14.93 ; 
            RECT 4.135 13.45 16.93 13.75 ; 
            RECT 16.61 13.47 16.93 13.73 ; 
            RECT 6.115 14.05 17.43 14.35 ; 
            RECT 17.11 14.07 17.43 14.33 ; 
            RECT 2.155 14.65 17.93 14.95 ; 
            RECT 17.61 14.67 17.93 14.93 ; 
            RECT 2.155 28.79 2.475 29.05 ; 
            RECT 3.145 28.79 3.465 29.05 ; 
            RECT 4.135 28.19 4.455 28.45 ; 
            RECT 5.125 28.79 5.445 29.05 ; 
            RECT 6.115 27.59 6.435 27.85 ; 
            RECT 7.105 28.79 7.425 29.05 ; 
            RECT 8.095 27.59 8.415 27.85 ; 
            RECT 9.085 28.79 9.405 29.05 ; 
            RECT 10.075 28.19 10.395 28.45 ; 
            RECT 11.065 28.79 11.385 29.05 ; 
            RECT 12.055 28.19 12.375 28.45 ; 
            RECT 13.045 28.79 13.365 29.05 ; 
            RECT 14.035 27.59 14.355 27.85 ; 
            RECT 15.025 28.79 15.345 29.05 ; 
            RECT 16.015 28.79 16.335 29.05 ; 
            RECT 6.115 27.57 16.93 27.87 ; 
            RECT 16.61 27.59 16.93 27.85 ; 
            RECT 4.135 28.17 17.43 28.47 ; 
            RECT 17.11 28.19 17.43 28.45 ; 
            RECT 2.155 28.77 17.93 29.07 ; 
            RECT 17.61 28.79 17.93 29.05 ; 
    END 
END diffpair_p_folded 
END LIBRARY 

