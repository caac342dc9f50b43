VERSION 5.8 ; 
MACRO diffpair_p_four_rows
    CLASS BLOCK  ;
    FOREIGN diffpair_p_four_rows 0 0 ;
    ORIGIN 0 0 ;
    SIZE 12.9 BY 51.57 ;
    PIN D1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 10.52 11.44 10.78 49.28 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 11.02 12.04 11.28 49.88 ; 
        END 
    END D2 
    PIN G1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.59 10.725 1.85 48.565 ; 
        END 
    END G1 
    PIN G2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.09 1.115 1.35 38.955 ; 
        END 
    END G2 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 11.52 12.64 11.78 50.48 ; 
        END 
    END S 
    OBS 
        LAYER li1 ;
            RECT 2.23 2.46 2.4 10.28 ; 
            RECT 3.52 2.46 3.69 10.28 ; 
            RECT 4.81 2.46 4.98 10.28 ; 
            RECT 6.1 2.46 6.27 10.28 ; 
            RECT 7.39 2.46 7.56 10.28 ; 
            RECT 8.68 2.46 8.85 10.28 ; 
            RECT 9.97 2.46 10.14 10.28 ; 
            RECT 2.23 14.58 2.4 22.4 ; 
            RECT 3.52 14.58 3.69 22.4 ; 
            RECT 4.81 14.58 4.98 22.4 ; 
            RECT 6.1 14.58 6.27 22.4 ; 
            RECT 7.39 14.58 7.56 22.4 ; 
            RECT 8.68 14.58 8.85 22.4 ; 
            RECT 9.97 14.58 10.14 22.4 ; 
            RECT 2.23 27.86 2.4 35.68 ; 
            RECT 3.52 27.86 3.69 35.68 ; 
            RECT 4.81 27.86 4.98 35.68 ; 
            RECT 6.1 27.86 6.27 35.68 ; 
            RECT 7.39 27.86 7.56 35.68 ; 
            RECT 8.68 27.86 8.85 35.68 ; 
            RECT 9.97 27.86 10.14 35.68 ; 
            RECT 2.23 39.98 2.4 47.8 ; 
            RECT 3.52 39.98 3.69 47.8 ; 
            RECT 4.81 39.98 4.98 47.8 ; 
            RECT 6.1 39.98 6.27 47.8 ; 
            RECT 7.39 39.98 7.56 47.8 ; 
            RECT 8.68 39.98 8.85 47.8 ; 
            RECT 9.97 39.98 10.14 47.8 ; 
            RECT 3.75 10.8 6.04 10.97 ; 
            RECT 1.635 10.8 6.04 10.97 ; 
            RECT 1.635 10.8 1.805 10.97 ; 
            RECT 6.33 1.19 8.62 1.36 ; 
            RECT 1.135 1.19 8.62 1.36 ; 
            RECT 1.135 1.19 1.305 1.36 ; 
            RECT 2.23 1.735 2.4 10.28 ; 
            RECT 9.97 1.735 10.14 10.28 ; 
            RECT 6.33 22.92 8.62 23.09 ; 
            RECT 1.635 22.92 8.62 23.09 ; 
            RECT 1.635 22.92 1.805 23.09 ; 
            RECT 3.75 13.31 6.04 13.48 ; 
            RECT 1.135 13.31 6.04 13.48 ; 
            RECT 1.135 13.31 1.305 13.48 ; 
            RECT 2.23 13.855 2.4 22.4 ; 
            RECT 9.97 13.855 10.14 22.4 ; 
            RECT 3.75 36.2 6.04 36.37 ; 
            RECT 1.635 36.2 6.04 36.37 ; 
            RECT 1.635 36.2 1.805 36.37 ; 
            RECT 6.33 26.59 8.62 26.76 ; 
            RECT 1.135 26.59 8.62 26.76 ; 
            RECT 1.135 26.59 1.305 26.76 ; 
            RECT 2.23 27.135 2.4 35.68 ; 
            RECT 9.97 27.135 10.14 35.68 ; 
            RECT 6.33 48.32 8.62 48.49 ; 
            RECT 1.635 48.32 8.62 48.49 ; 
            RECT 1.635 48.32 1.805 48.49 ; 
            RECT 3.75 38.71 6.04 38.88 ; 
            RECT 1.135 38.71 6.04 38.88 ; 
            RECT 1.135 38.71 1.305 38.88 ; 
            RECT 2.23 39.255 2.4 47.8 ; 
            RECT 9.97 39.255 10.14 47.8 ; 
            RECT 0.26 0.26 12.64 0.51 ; 
            RECT 0.26 51.06 12.64 51.31 ; 
            RECT 0.26 0.26 0.51 51.31 ; 
            RECT 12.39 0.26 12.64 51.31 ; 
            RECT 0.26 25.66 12.64 25.91 ; 
        LAYER met1 ;
            RECT 1.605 10.74 1.835 11.03 ; 
            RECT 1.105 1.13 1.335 1.42 ; 
            RECT 2.185 2.445 2.445 12.96 ; 
            RECT 2.185 12.64 2.445 12.96 ; 
            RECT 3.475 2.445 3.735 12.96 ; 
            RECT 3.475 12.64 3.735 12.96 ; 
            RECT 4.765 2.445 5.025 11.76 ; 
            RECT 4.765 11.44 5.025 11.76 ; 
            RECT 6.055 2.445 6.315 12.96 ; 
            RECT 6.055 12.64 6.315 12.96 ; 
            RECT 7.345 2.445 7.605 12.36 ; 
            RECT 7.345 12.04 7.605 12.36 ; 
            RECT 8.635 2.445 8.895 12.96 ; 
            RECT 8.635 12.64 8.895 12.96 ; 
            RECT 9.925 2.445 10.185 12.96 ; 
            RECT 9.925 12.64 10.185 12.96 ; 
            RECT 10.52 11.44 10.78 11.76 ; 
            RECT 11.02 12.04 11.28 12.36 ; 
            RECT 11.52 12.64 11.78 12.96 ; 
            RECT 1.605 22.86 1.835 23.15 ; 
            RECT 1.105 13.25 1.335 13.54 ; 
            RECT 2.185 14.565 2.445 25.08 ; 
            RECT 2.185 24.76 2.445 25.08 ; 
            RECT 3.475 14.565 3.735 25.08 ; 
            RECT 3.475 24.76 3.735 25.08 ; 
            RECT 4.765 14.565 5.025 24.48 ; 
            RECT 4.765 24.16 5.025 24.48 ; 
            RECT 6.055 14.565 6.315 25.08 ; 
            RECT 6.055 24.76 6.315 25.08 ; 
            RECT 7.345 14.565 7.605 23.88 ; 
            RECT 7.345 23.56 7.605 23.88 ; 
            RECT 8.635 14.565 8.895 25.08 ; 
            RECT 8.635 24.76 8.895 25.08 ; 
            RECT 9.925 14.565 10.185 25.08 ; 
            RECT 9.925 24.76 10.185 25.08 ; 
            RECT 10.52 23.56 10.78 23.88 ; 
            RECT 11.02 24.16 11.28 24.48 ; 
            RECT 11.52 24.76 11.78 25.08 ; 
            RECT 1.605 36.14 1.835 36.43 ; 
            RECT 1.105 26.53 1.335 26.82 ; 
            RECT 2.185 27.845 2.445 38.36 ; 
            RECT 2.185 38.04 2.445 38.36 ; 
            RECT 3.475 27.845 3.735 38.36 ; 
            RECT 3.475 38.04 3.735 38.36 ; 
            RECT 4.765 27.845 5.025 37.16 ; 
            RECT 4.765 36.84 5.025 37.16 ; 
            RECT 6.055 27.845 6.315 38.36 ; 
            RECT 6.055 38.04 6.315 38.36 ; 
            RECT 7.345 27.845 7.605 37.76 ; 
            RECT 7.345 37.44 7.605 37.76 ; 
            RECT 8.635 27.845 8.895 38.36 ; 
            RECT 8.635 38.04 8.895 38.36 ; 
            RECT 9.925 27.845 10.185 38.36 ; 
            RECT 9.925 38.04 10.185 38.36 ; 
            RECT 10.52 36.84 10.78 37.16 ; 
            RECT 11.02 37.44 11.28 37.76 ; 
            RECT 11.52 38.04 11.78 38.36 ; 
            RECT 1.605 48.26 1.835 48.55 ; 
            RECT 1.105 38.65 1.335 38.94 ; 
            RECT 2.185 39.965 2.445 50.48 ; 
            RECT 2.185 50.16 2.445 50.48 ; 
            RECT 3.475 39.965 3.735 50.48 ; 
            RECT 3.475 50.16 3.735 50.48 ; 
            RECT 4.765 39.965 5.025 49.88 ; 
            RECT 4.765 49.56 5.025 49.88 ; 
            RECT 6.055 39.965 6.315 50.48 ; 
            RECT 6.055 50.16 6.315 50.48 ; 
            RECT 7.345 39.965 7.605 49.28 ; 
            RECT 7.345 48.96 7.605 49.28 ; 
            RECT 8.635 39.965 8.895 50.48 ; 
            RECT 8.635 50.16 8.895 50.48 ; 
            RECT 9.925 39.965 10.185 50.48 ; 
            RECT 9.925 50.16 10.185 50.48 ; 
            RECT 10.52 48.96 10.78 49.28 ; 
            RECT 11.02 49.56 11.28 49.88 ; 
            RECT 11.52 50.16 11.78 50.48 ; 
            RECT 0.24 0.24 12.66 0.53 ; 
            RECT 0.24 51.04 12.66 51.33 ; 
            RECT 0.24 0.24 0.53 51.33 ; 
            RECT 12.37 0.24 12.66 51.33 ; 
            RECT 11.52 0.24 11.78 50.48 ; 
        LAYER met2 ;
            RECT 2.155 12.67 2.475 12.93 ; 
            RECT 3.445 12.67 3.765 12.93 ; 
            RECT 4.735 11.47 5.055 11.73 ; 
            RECT 6.025 12.67 6.345 12.93 ; 
            RECT 7.315 12.07 7.635 12.33 ; 
            RECT 8.605 12.67 8.925 12.93 ; 
            RECT 9.895 12.67 10.215 12.93 ; 
            RECT 4.735 11.45 10.81 11.75 ; 
            RECT 10.49 11.47 10.81 11.73 ; 
            RECT 7.315 12.05 11.31 12.35 ; 
            RECT 10.99 12.07 11.31 12.33 ; 
            RECT 2.155 12.65 11.81 12.95 ; 
            RECT 11.49 12.67 11.81 12.93 ; 
            RECT 2.155 24.79 2.475 25.05 ; 
            RECT 3.445 24.79 3.765 25.05 ; 
            RECT 4.735 24.19 5.055 24.45 ; 
            RECT 6.025 24.79 6.345 25.05 ; 
            RECT 7.315 23.59 7.635 23.85 ; 
            RECT 8.605 24.79 8.925 25.05 ; 
            RECT 9.895 24.79 10.215 25.05 ; 
            RECT 7.315 23.57 10.81 23.87 ; 
            RECT 10.49 23.59 10.81 23.85 ; 
            RECT 4.735 24.17 11.31 24.47 ; 
            RECT 10.99 24.19 11.31 24.45 ; 
            RECT 2.155 24.77 11.81 25.07 ; 
            RECT 11.49 24.79 11.81 25.05 ; 
            RECT 2.155 38.07 2.475 38.33 ; 
            RECT 3.445 38.07 3.765 38.33 ; 
            RECT 4.735 36.87 5.055 37.13 ; 
            RECT 6.025 38.07 6.345 38.33 ; 
            RECT 7.315 37.47 7.635 37.73 ; 
            RECT 8.605 38.07 8.925 38.33 ; 
            RECT 9.895 38.07 10.215 38.33 ; 
            RECT 4.735 36.85 10.81 37.15 ; 
            RECT 10.49 36.87 10.81 37.13 ; 
            RECT 7.315 37.45 11.31 37.75 ; 
            RECT 10.99 37.47 11.31 37.73 ; 
            RECT 2.155 38.05 11.81 38.35 ; 
            RECT 11.49 38.07 11.81 38.33 ; 
            RECT 2.155 50.19 2.475 50.45 ; 
            RECT 3.445 50.19 3.765 50.45 ; 
            RECT 4.735 49.59 5.055 49.85 ; 
            RECT 6.025 50.19 6.345 50.45 ; 
            RECT 7.315 48.99 7.635 49.25 ; 
            RECT 8.605 50.19 8.925 50.45 ; 
            RECT 9.895 50.19 10.215 50.45 ; 
            RECT 7.315 48.97 10.81 49.27 ; 
            RECT 10.49 48.99 10.81 49.25 ; 
            RECT 4.735 49.57 11.31 49.87 ; 
            RECT 10.99 49.59 11.31 49.85 ; 
            RECT 2.155 50.17 11.81 50.47 ; 
            RECT 11.49 50.19 11.81 50.45 ; 
    END 
END diffpair_p_four_rows 
END LIBRARY 

