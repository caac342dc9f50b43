VERSION 5.8 ; 
MACRO diffpair_p_folded
    CLASS BLOCK  ;
    FOREIGN diffpair_p_folded 0 0 ;
    ORIGIN 0 0 ;
    SIZE 30.9 BY 16.05 ;
    PIN D1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 28.52 13.44 28.78 13.76 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 29.02 14.04 29.28 14.36 ; 
        END 
    END D2 
    PIN G1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.59 12.725 1.85 13.045 ; 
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
                RECT 29.52 14.64 29.78 14.96 ; 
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
            RECT 17.08 2.44 17.25 12.3 ; 
            RECT 18.07 2.44 18.24 12.3 ; 
            RECT 19.06 2.44 19.23 12.3 ; 
            RECT 20.05 2.44 20.22 12.3 ; 
            RECT 21.04 2.44 21.21 12.3 ; 
            RECT 22.03 2.44 22.2 12.3 ; 
            RECT 23.02 2.44 23.19 12.3 ; 
            RECT 24.01 2.44 24.18 12.3 ; 
            RECT 25 2.44 25.17 12.3 ; 
            RECT 25.99 2.44 26.16 12.3 ; 
            RECT 26.98 2.44 27.15 12.3 ; 
            RECT 27.97 2.44 28.14 12.3 ; 
            RECT 3.45 12.8 26.92 12.97 ; 
            RECT 1.635 12.8 26.92 12.97 ; 
            RECT 1.635 12.8 1.805 12.97 ; 
            RECT 5.43 1.19 24.94 1.36 ; 
            RECT 1.135 1.19 24.94 1.36 ; 
            RECT 1.135 1.19 1.305 1.36 ; 
            RECT 2.23 1.735 2.4 12.3 ; 
            RECT 27.97 1.735 28.14 12.3 ; 
            RECT 0.26 0.26 30.64 0.51 ; 
            RECT 0.26 15.54 30.64 15.79 ; 
            RECT 0.26 0.26 0.51 15.79 ; 
            RECT 30.39 0.26 30.64 15.79 ; 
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
            RECT 16.045 2.545 16.305 14.36 ; 
            RECT 16.045 14.04 16.305 14.36 ; 
            RECT 17.035 2.545 17.295 14.96 ; 
            RECT 17.035 14.64 17.295 14.96 ; 
            RECT 18.025 2.545 18.285 13.76 ; 
            RECT 18.025 13.44 18.285 13.76 ; 
            RECT 19.015 2.545 19.275 14.96 ; 
            RECT 19.015 14.64 19.275 14.96 ; 
            RECT 20.005 2.545 20.265 13.76 ; 
            RECT 20.005 13.44 20.265 13.76 ; 
            RECT 20.995 2.545 21.255 14.96 ; 
            RECT 20.995 14.64 21.255 14.96 ; 
            RECT 21.985 2.545 22.245 14.36 ; 
            RECT 21.985 14.04 22.245 14.36 ; 
            RECT 22.975 2.545 23.235 14.96 ; 
            RECT 22.975 14.64 23.235 14.96 ; 
            RECT 23.965 2.545 24.225 14.36 ; 
            RECT 23.965 14.04 24.225 14.36 ; 
            RECT 24.955 2.545 25.215 14.96 ; 
            RECT 24.955 14.64 25.215 14.96 ; 
            RECT 25.945 2.545 26.205 13.76 ; 
            RECT 25.945 13.44 26.205 13.76 ; 
            RECT 26.935 2.545 27.195 14.96 ; 
            RECT 26.935 14.64 27.195 14.96 ; 
            RECT 27.925 2.545 28.185 14.96 ; 
            RECT 27.925 14.64 28.185 14.96 ; 
            RECT 0.24 0.24 30.66 0.53 ; 
            RECT 0.24 15.52 30.66 15.81 ; 
            RECT 0.24 0.24 0.53 15.81 ; 
            RECT 30.37 0.24 30.66 15.81 ; 
            RECT 29.52 0.24 29.78 14.96 ; 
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
            RECT 16.015 14.07 16.335 14.33 ; 
            RECT 17.005 14.67 17.325 14.93 ; 
            RECT 17.995 13.47 18.315 13.73 ; 
            RECT 18.985 14.67 19.305 14.93 ; 
            RECT 19.975 13.47 20.295 13.73 ; 
            RECT 20.965 14.67 21.285 14.93 ; 
            RECT 21.955 14.07 22.275 14.33 ; 
            RECT 22.945 14.67 23.265 14.93 ; 
            RECT 23.935 14.07 24.255 14.33 ; 
            RECT 24.925 14.67 25.245 14.93 ; 
            RECT 25.915 13.47 26.235 13.73 ; 
            RECT 26.905 14.67 27.225 14.93 ; 
            RECT 27.895 14.67 28.215 14.93 ; 
            RECT 4.135 13.45 28.81 13.75 ; 
            RECT 28.49 13.47 28.81 13.73 ; 
            RECT 6.115 14.05 29.31 14.35 ; 
            RECT 28.99 14.07 29.31 14.33 ; 
            RECT 2.155 14.65 29.81 14.95 ; 
            RECT 29.49 14.67 29.81 14.93 ; 
    END 
END diffpair_p_folded 
END LIBRARY 

