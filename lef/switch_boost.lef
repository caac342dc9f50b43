VERSION 5.8 ; 
MACRO switch_boost
    CLASS BLOCK  ;
    FOREIGN switch_boost 0 0 ;
    ORIGIN 0 0 ;
    SIZE 16.44 BY 10.45 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.9 7.415 14.54 9.415 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.675 1.105 14.765 1.335 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.02 5.115 15.42 7.115 ; 
        END 
    END S 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 16.255 0.475 ; 
                RECT 0.185 9.975 16.255 10.265 ; 
                RECT 0.185 0.185 0.475 10.265 ; 
                RECT 15.965 0.185 16.255 10.265 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 2.375 1.265 4.755 ; 
            RECT 1.535 2.375 1.705 4.755 ; 
            RECT 1.975 2.375 2.145 4.755 ; 
            RECT 2.415 2.375 2.585 4.755 ; 
            RECT 2.855 2.375 3.025 4.755 ; 
            RECT 3.295 2.375 3.465 4.755 ; 
            RECT 3.735 2.375 3.905 4.755 ; 
            RECT 4.175 2.375 4.345 4.755 ; 
            RECT 4.615 2.375 4.785 4.755 ; 
            RECT 5.055 2.375 5.225 4.755 ; 
            RECT 5.495 2.375 5.665 4.755 ; 
            RECT 5.935 2.375 6.105 4.755 ; 
            RECT 6.375 2.375 6.545 4.755 ; 
            RECT 6.815 2.375 6.985 4.755 ; 
            RECT 7.255 2.375 7.425 4.755 ; 
            RECT 7.695 2.375 7.865 4.755 ; 
            RECT 8.135 2.375 8.305 4.755 ; 
            RECT 8.575 2.375 8.745 4.755 ; 
            RECT 9.015 2.375 9.185 4.755 ; 
            RECT 9.455 2.375 9.625 4.755 ; 
            RECT 9.895 2.375 10.065 4.755 ; 
            RECT 10.335 2.375 10.505 4.755 ; 
            RECT 10.775 2.375 10.945 4.755 ; 
            RECT 11.215 2.375 11.385 4.755 ; 
            RECT 11.655 2.375 11.825 4.755 ; 
            RECT 12.095 2.375 12.265 4.755 ; 
            RECT 12.535 2.375 12.705 4.755 ; 
            RECT 12.975 2.375 13.145 4.755 ; 
            RECT 13.415 2.375 13.585 4.755 ; 
            RECT 13.855 2.375 14.025 4.755 ; 
            RECT 14.295 2.375 14.465 4.755 ; 
            RECT 14.735 2.375 14.905 4.755 ; 
            RECT 15.175 2.375 15.345 4.755 ; 
            RECT 1.095 1.68 1.265 4.755 ; 
            RECT 15.175 1.68 15.345 4.755 ; 
            RECT 1.675 1.135 14.765 1.305 ; 
            RECT 0.205 0.205 16.235 0.455 ; 
            RECT 0.205 9.995 16.235 10.245 ; 
            RECT 0.205 0.205 0.455 10.245 ; 
            RECT 15.985 0.205 16.235 10.245 ; 
        LAYER met1 ;
            RECT 1.05 2.34 1.31 7.075 ; 
            RECT 1.49 2.34 1.75 7.075 ; 
            RECT 1.93 2.34 2.19 9.375 ; 
            RECT 2.37 2.34 2.63 7.075 ; 
            RECT 2.81 2.34 3.07 9.375 ; 
            RECT 3.25 2.34 3.51 7.075 ; 
            RECT 3.69 2.34 3.95 9.375 ; 
            RECT 4.13 2.34 4.39 7.075 ; 
            RECT 4.57 2.34 4.83 9.375 ; 
            RECT 5.01 2.34 5.27 7.075 ; 
            RECT 5.45 2.34 5.71 9.375 ; 
            RECT 5.89 2.34 6.15 7.075 ; 
            RECT 6.33 2.34 6.59 9.375 ; 
            RECT 6.77 2.34 7.03 7.075 ; 
            RECT 7.21 2.34 7.47 9.375 ; 
            RECT 7.65 2.34 7.91 7.075 ; 
            RECT 8.09 2.34 8.35 9.375 ; 
            RECT 8.53 2.34 8.79 7.075 ; 
            RECT 8.97 2.34 9.23 9.375 ; 
            RECT 9.41 2.34 9.67 7.075 ; 
            RECT 9.85 2.34 10.11 9.375 ; 
            RECT 10.29 2.34 10.55 7.075 ; 
            RECT 10.73 2.34 10.99 9.375 ; 
            RECT 11.17 2.34 11.43 7.075 ; 
            RECT 11.61 2.34 11.87 9.375 ; 
            RECT 12.05 2.34 12.31 7.075 ; 
            RECT 12.49 2.34 12.75 9.375 ; 
            RECT 12.93 2.34 13.19 7.075 ; 
            RECT 13.37 2.34 13.63 9.375 ; 
            RECT 13.81 2.34 14.07 7.075 ; 
            RECT 14.25 2.34 14.51 9.375 ; 
            RECT 14.69 2.34 14.95 7.075 ; 
            RECT 15.13 2.34 15.39 7.075 ; 
    END 
END switch_boost 
END LIBRARY 

