VERSION 5.8 ; 
MACRO mirror_lvt_bare
    CLASS BLOCK  ;
    FOREIGN mirror_lvt_bare 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.94 BY 8.78 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.02 6.845 1.34 7.145 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 6.6 7.445 6.92 7.745 ; 
        END 
    END OUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 7.755 0.475 ; 
                RECT 0.185 8.305 7.755 8.595 ; 
                RECT 0.185 0.185 0.475 8.595 ; 
                RECT 7.465 0.185 7.755 8.595 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 1.675 1.265 5.755 ; 
            RECT 3.885 1.675 4.055 5.755 ; 
            RECT 6.675 1.675 6.845 5.755 ; 
            RECT 1.325 6.195 6.615 6.365 ; 
            RECT 0.205 0.205 7.735 0.455 ; 
            RECT 0.205 8.325 7.735 8.575 ; 
            RECT 0.205 0.205 0.455 8.575 ; 
            RECT 7.485 0.205 7.735 8.575 ; 
            RECT 1.095 6.195 1.265 6.365 ; 
            RECT 1.095 6.195 6.615 6.365 ; 
        LAYER met1 ;
            RECT 1.05 1.77 1.31 7.155 ; 
            RECT 1.05 6.835 1.31 7.155 ; 
            RECT 1.065 6.135 1.295 6.425 ; 
            RECT 3.84 0.185 4.1 5.66 ; 
            RECT 6.63 1.77 6.89 7.755 ; 
            RECT 6.63 7.435 6.89 7.755 ; 
        LAYER met2 ;
            RECT 1.02 6.865 1.34 7.125 ; 
            RECT 6.6 7.465 6.92 7.725 ; 
    END 
END mirror_lvt_bare 
END LIBRARY 

