VERSION 5.8 ; 
MACRO switch_boost
    CLASS BLOCK  ;
    FOREIGN switch_boost 0 0 ;
    ORIGIN 0 0 ;
    SIZE 14.68 BY 12.95 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.9 9.915 12.78 11.915 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.675 1.105 13.005 1.335 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.02 7.615 13.66 9.615 ; 
        END 
    END S 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 14.495 0.475 ; 
                RECT 0.185 12.475 14.495 12.765 ; 
                RECT 0.185 0.185 0.475 12.765 ; 
                RECT 14.205 0.185 14.495 12.765 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 2.435 1.265 7.195 ; 
            RECT 1.535 2.435 1.705 7.195 ; 
            RECT 1.975 2.435 2.145 7.195 ; 
            RECT 2.415 2.435 2.585 7.195 ; 
            RECT 2.855 2.435 3.025 7.195 ; 
            RECT 3.295 2.435 3.465 7.195 ; 
            RECT 3.735 2.435 3.905 7.195 ; 
            RECT 4.175 2.435 4.345 7.195 ; 
            RECT 4.615 2.435 4.785 7.195 ; 
            RECT 5.055 2.435 5.225 7.195 ; 
            RECT 5.495 2.435 5.665 7.195 ; 
            RECT 5.935 2.435 6.105 7.195 ; 
            RECT 6.375 2.435 6.545 7.195 ; 
            RECT 6.815 2.435 6.985 7.195 ; 
            RECT 7.255 2.435 7.425 7.195 ; 
            RECT 7.695 2.435 7.865 7.195 ; 
            RECT 8.135 2.435 8.305 7.195 ; 
            RECT 8.575 2.435 8.745 7.195 ; 
            RECT 9.015 2.435 9.185 7.195 ; 
            RECT 9.455 2.435 9.625 7.195 ; 
            RECT 9.895 2.435 10.065 7.195 ; 
            RECT 10.335 2.435 10.505 7.195 ; 
            RECT 10.775 2.435 10.945 7.195 ; 
            RECT 11.215 2.435 11.385 7.195 ; 
            RECT 11.655 2.435 11.825 7.195 ; 
            RECT 12.095 2.435 12.265 7.195 ; 
            RECT 12.535 2.435 12.705 7.195 ; 
            RECT 12.975 2.435 13.145 7.195 ; 
            RECT 13.415 2.435 13.585 7.195 ; 
            RECT 1.095 1.68 1.265 7.195 ; 
            RECT 13.415 1.68 13.585 7.195 ; 
            RECT 1.675 1.135 13.005 1.305 ; 
            RECT 0.205 0.205 14.475 0.455 ; 
            RECT 0.205 12.495 14.475 12.745 ; 
            RECT 0.205 0.205 0.455 12.745 ; 
            RECT 14.225 0.205 14.475 12.745 ; 
        LAYER met1 ;
            RECT 1.05 2.51 1.31 9.575 ; 
            RECT 1.49 2.51 1.75 9.575 ; 
            RECT 1.93 2.51 2.19 11.875 ; 
            RECT 2.37 2.51 2.63 9.575 ; 
            RECT 2.81 2.51 3.07 11.875 ; 
            RECT 3.25 2.51 3.51 9.575 ; 
            RECT 3.69 2.51 3.95 11.875 ; 
            RECT 4.13 2.51 4.39 9.575 ; 
            RECT 4.57 2.51 4.83 11.875 ; 
            RECT 5.01 2.51 5.27 9.575 ; 
            RECT 5.45 2.51 5.71 11.875 ; 
            RECT 5.89 2.51 6.15 9.575 ; 
            RECT 6.33 2.51 6.59 11.875 ; 
            RECT 6.77 2.51 7.03 9.575 ; 
            RECT 7.21 2.51 7.47 11.875 ; 
            RECT 7.65 2.51 7.91 9.575 ; 
            RECT 8.09 2.51 8.35 11.875 ; 
            RECT 8.53 2.51 8.79 9.575 ; 
            RECT 8.97 2.51 9.23 11.875 ; 
            RECT 9.41 2.51 9.67 9.575 ; 
            RECT 9.85 2.51 10.11 11.875 ; 
            RECT 10.29 2.51 10.55 9.575 ; 
            RECT 10.73 2.51 10.99 11.875 ; 
            RECT 11.17 2.51 11.43 9.575 ; 
            RECT 11.61 2.51 11.87 11.875 ; 
            RECT 12.05 2.51 12.31 9.575 ; 
            RECT 12.49 2.51 12.75 11.875 ; 
            RECT 12.93 2.51 13.19 9.575 ; 
            RECT 13.37 2.51 13.63 9.575 ; 
    END 
END switch_boost 
END LIBRARY 

