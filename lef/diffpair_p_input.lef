VERSION 5.8 ; 
MACRO diffpair_p_input
    CLASS BLOCK  ;
    FOREIGN diffpair_p_input 0 0 ;
    ORIGIN 0 0 ;
    SIZE 18.06 BY 30.17 ;
    PIN D1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 15.68 13.44 15.94 27.88 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 16.18 14.04 16.44 28.48 ; 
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
                RECT 16.68 14.64 16.94 29.08 ; 
        END 
    END S 
    OBS 
        LAYER li1 ;
            RECT 2.23 2.44 2.4 12.3 ; 
            RECT 3.52 2.44 3.69 12.3 ; 
            RECT 4.81 2.44 4.98 12.3 ; 
            RECT 6.1 2.44 6.27 12.3 ; 
            RECT 7.39 2.44 7.56 12.3 ; 
            RECT 8.68 2.44 8.85 12.3 ; 
            RECT 9.97 2.44 10.14 12.3 ; 
            RECT 11.26 2.44 11.43 12.3 ; 
            RECT 12.55 2.44 12.72 12.3 ; 
            RECT 13.84 2.44 14.01 12.3 ; 
            RECT 15.13 2.44 15.3 12.3 ; 
            RECT 2.23 16.56 2.4 26.42 ; 
            RECT 3.52 16.56 3.69 26.42 ; 
            RECT 4.81 16.56 4.98 26.42 ; 
            RECT 6.1 16.56 6.27 26.42 ; 
            RECT 7.39 16.56 7.56 26.42 ; 
            RECT 8.68 16.56 8.85 26.42 ; 
            RECT 9.97 16.56 10.14 26.42 ; 
            RECT 11.26 16.56 11.43 26.42 ; 
            RECT 12.55 16.56 12.72 26.42 ; 
            RECT 13.84 16.56 14.01 26.42 ; 
            RECT 15.13 16.56 15.3 26.42 ; 
            RECT 3.75 12.8 13.78 12.97 ; 
            RECT 1.635 12.8 13.78 12.97 ; 
            RECT 1.635 12.8 1.805 12.97 ; 
            RECT 6.33 1.19 11.2 1.36 ; 
            RECT 1.135 1.19 11.2 1.36 ; 
            RECT 1.135 1.19 1.305 1.36 ; 
            RECT 2.23 1.735 2.4 12.3 ; 
            RECT 15.13 1.735 15.3 12.3 ; 
            RECT 6.33 26.92 11.2 27.09 ; 
            RECT 1.635 26.92 11.2 27.09 ; 
            RECT 1.635 26.92 1.805 27.09 ; 
            RECT 3.75 15.31 13.78 15.48 ; 
            RECT 1.135 15.31 13.78 15.48 ; 
            RECT 1.135 15.31 1.305 15.48 ; 
            RECT 2.23 15.855 2.4 26.42 ; 
            RECT 15.13 15.855 15.3 26.42 ; 
            RECT 0.26 0.26 17.8 0.51 ; 
            RECT 0.26 29.66 17.8 29.91 ; 
            RECT 0.26 0.26 0.51 29.91 ; 
            RECT 17.55 0.26 17.8 29.91 ; 
        LAYER met1 ;
            RECT 1.605 12.74 1.835 13.03 ; 
            RECT 1.105 1.13 1.335 1.42 ; 
            RECT 2.185 2.545 2.445 14.96 ; 
            RECT 2.185 14.64 2.445 14.96 ; 
            RECT 3.475 2.545 3.735 14.96 ; 
            RECT 3.475 14.64 3.735 14.96 ; 
            RECT 4.765 2.545 5.025 13.76 ; 
            RECT 4.765 13.44 5.025 13.76 ; 
            RECT 6.055 2.545 6.315 14.96 ; 
            RECT 6.055 14.64 6.315 14.96 ; 
            RECT 7.345 2.545 7.605 14.36 ; 
            RECT 7.345 14.04 7.605 14.36 ; 
            RECT 8.635 2.545 8.895 14.96 ; 
            RECT 8.635 14.64 8.895 14.96 ; 
            RECT 9.925 2.545 10.185 14.36 ; 
            RECT 9.925 14.04 10.185 14.36 ; 
            RECT 11.215 2.545 11.475 14.96 ; 
            RECT 11.215 14.64 11.475 14.96 ; 
            RECT 12.505 2.545 12.765 13.76 ; 
            RECT 12.505 13.44 12.765 13.76 ; 
            RECT 13.795 2.545 14.055 14.96 ; 
            RECT 13.795 14.64 14.055 14.96 ; 
            RECT 15.085 2.545 15.345 14.96 ; 
            RECT 15.085 14.64 15.345 14.96 ; 
            RECT 15.68 13.44 15.94 13.76 ; 
            RECT 16.18 14.04 16.44 14.36 ; 
            RECT 16.68 14.64 16.94 14.96 ; 
            RECT 1.605 26.86 1.835 27.15 ; 
            RECT 1.105 15.25 1.335 15.54 ; 
            RECT 2.185 16.665 2.445 29.08 ; 
            RECT 2.185 28.76 2.445 29.08 ; 
            RECT 3.475 16.665 3.735 29.08 ; 
            RECT 3.475 28.76 3.735 29.08 ; 
            RECT 4.765 16.665 5.025 28.48 ; 
            RECT 4.765 28.16 5.025 28.48 ; 
            RECT 6.055 16.665 6.315 29.08 ; 
            RECT 6.055 28.76 6.315 29.08 ; 
            RECT 7.345 16.665 7.605 27.88 ; 
            RECT 7.345 27.56 7.605 27.88 ; 
            RECT 8.635 16.665 8.895 29.08 ; 
            RECT 8.635 28.76 8.895 29.08 ; 
            RECT 9.925 16.665 10.185 27.88 ; 
            RECT 9.925 27.56 10.185 27.88 ; 
            RECT 11.215 16.665 11.475 29.08 ; 
            RECT 11.215 28.76 11.475 29.08 ; 
            RECT 12.505 16.665 12.765 28.48 ; 
            RECT 12.505 28.16 12.765 28.48 ; 
            RECT 13.795 16.665 14.055 29.08 ; 
            RECT 13.795 28.76 14.055 29.08 ; 
            RECT 15.085 16.665 15.345 29.08 ; 
            RECT 15.085 28.76 15.345 29.08 ; 
            RECT 15.68 27.56 15.94 27.88 ; 
            RECT 16.18 28.16 16.44 28.48 ; 
            RECT 16.68 28.76 16.94 29.08 ; 
            RECT 0.24 0.24 17.82 0.53 ; 
            RECT 0.24 29.64 17.82 29.93 ; 
            RECT 0.24 0.24 0.53 29.93 ; 
            RECT 17.53 0.24 17.82 29.93 ; 
            RECT 16.68 0.24 16.94 29.08 ; 
        LAYER met2 ;
            RECT 2.155 14.67 2.475 14.93 ; 
            RECT 3.445 14.67 3.765 14.93 ; 
            RECT 4.735 13.47 5.055 13.73 ; 
            RECT 6.025 14.67 6.345 14.93 ; 
            RECT 7.315 14.07 7.635 14.33 ; 
            RECT 8.605 14.67 8.925 14.93 ; 
            RECT 9.895 14.07 10.215 14.33 ; 
            RECT 11.185 14.67 11.505 14.93 ; 
            RECT 12.475 13.47 12.795 13.73 ; 
            RECT 13.765 14.67 14.085 14.93 ; 
            RECT 15.055 14.67 15.375 14.93 ; 
            RECT 4.735 13.45 15.97 13.75 ; 
            RECT 15.65 13.47 15.97 13.73 ; 
            RECT 7.315 14.05 16.47 14.35 ; 
            RECT 16.15 14.07 16.47 14.33 ; 
            RECT 2.155 14.65 16.97 14.95 ; 
            RECT 16.65 14.67 16.97 14.93 ; 
            RECT 2.155 28.79 2.475 29.05 ; 
            RECT 3.445 28.79 3.765 29.05 ; 
            RECT 4.735 28.19 5.055 28.45 ; 
            RECT 6.025 28.79 6.345 29.05 ; 
            RECT 7.315 27.59 7.635 27.85 ; 
            RECT 8.605 28.79 8.925 29.05 ; 
            RECT 9.895 27.59 10.215 27.85 ; 
            RECT 11.185 28.79 11.505 29.05 ; 
            RECT 12.475 28.19 12.795 28.45 ; 
            RECT 13.765 28.79 14.085 29.05 ; 
            RECT 15.055 28.79 15.375 29.05 ; 
            RECT 7.315 27.57 15.97 27.87 ; 
            RECT 15.65 27.59 15.97 27.85 ; 
            RECT 4.735 28.17 16.47 28.47 ; 
            RECT 16.15 28.19 16.47 28.45 ; 
            RECT 2.155 28.77 16.97 29.07 ; 
            RECT 16.65 28.79 16.97 29.05 ; 
    END 
END diffpair_p_input 
END LIBRARY 

