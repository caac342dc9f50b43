VERSION 5.8 ; 
MACRO mirror_lvt_x4
    CLASS BLOCK  ;
    FOREIGN mirror_lvt_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.84 BY 5.7 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 5.76 3.765 6.08 4.065 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.6 4.365 9.24 4.665 ; 
        END 
    END OUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 11.655 0.475 ; 
                RECT 0.185 5.225 11.655 5.515 ; 
                RECT 0.185 0.185 0.475 5.515 ; 
                RECT 11.365 0.185 11.655 5.515 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 1.675 1.265 2.695 ; 
            RECT 1.885 1.675 2.055 2.695 ; 
            RECT 2.675 1.675 2.845 2.695 ; 
            RECT 3.465 1.675 3.635 2.695 ; 
            RECT 4.255 1.675 4.425 2.695 ; 
            RECT 5.045 1.675 5.215 2.695 ; 
            RECT 5.835 1.675 6.005 2.695 ; 
            RECT 6.625 1.675 6.795 2.695 ; 
            RECT 7.415 1.675 7.585 2.695 ; 
            RECT 8.205 1.675 8.375 2.695 ; 
            RECT 8.995 1.675 9.165 2.695 ; 
            RECT 9.785 1.675 9.955 2.695 ; 
            RECT 10.575 1.675 10.745 2.695 ; 
            RECT 2.115 3.115 9.725 3.285 ; 
            RECT 1.095 1.05 1.265 2.695 ; 
            RECT 10.575 1.05 10.745 2.695 ; 
            RECT 0.205 0.205 11.635 0.455 ; 
            RECT 0.205 5.245 11.635 5.495 ; 
            RECT 0.205 0.205 0.455 5.495 ; 
            RECT 11.385 0.205 11.635 5.495 ; 
            RECT 5.835 3.115 6.005 3.285 ; 
        LAYER met1 ;
            RECT 1.05 0.185 1.31 2.69 ; 
            RECT 1.84 0.185 2.1 2.69 ; 
            RECT 2.63 1.68 2.89 4.675 ; 
            RECT 2.63 4.355 2.89 4.675 ; 
            RECT 3.42 0.185 3.68 2.69 ; 
            RECT 4.21 1.68 4.47 4.675 ; 
            RECT 4.21 4.355 4.47 4.675 ; 
            RECT 5 0.185 5.26 2.69 ; 
            RECT 5.79 1.68 6.05 4.075 ; 
            RECT 5.79 3.755 6.05 4.075 ; 
            RECT 5.805 3.055 6.035 3.345 ; 
            RECT 6.58 0.185 6.84 2.69 ; 
            RECT 7.37 1.68 7.63 4.675 ; 
            RECT 7.37 4.355 7.63 4.675 ; 
            RECT 8.16 0.185 8.42 2.69 ; 
            RECT 8.95 1.68 9.21 4.675 ; 
            RECT 8.95 4.355 9.21 4.675 ; 
            RECT 9.74 0.185 10 2.69 ; 
            RECT 10.53 0.185 10.79 2.69 ; 
        LAYER met2 ;
            RECT 2.6 4.385 2.92 4.645 ; 
            RECT 4.18 4.385 4.5 4.645 ; 
            RECT 5.76 3.785 6.08 4.045 ; 
            RECT 7.34 4.385 7.66 4.645 ; 
            RECT 8.92 4.385 9.24 4.645 ; 
    END 
END mirror_lvt_x4 
END LIBRARY 

