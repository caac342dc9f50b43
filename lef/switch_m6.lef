VERSION 5.8 ; 
MACRO switch_m6
    CLASS BLOCK  ;
    FOREIGN switch_m6 0 0 ;
    ORIGIN 0 0 ;
    SIZE 12.68 BY 11.95 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.6 8.915 9.08 10.915 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 2.615 1.105 10.065 1.335 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.02 6.615 11.66 8.615 ; 
        END 
    END S 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 12.495 0.475 ; 
                RECT 0.185 11.475 12.495 11.765 ; 
                RECT 0.185 0.185 0.475 11.765 ; 
                RECT 12.205 0.185 12.495 11.765 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 2.445 1.265 6.185 ; 
            RECT 2.385 2.445 2.555 6.185 ; 
            RECT 3.675 2.445 3.845 6.185 ; 
            RECT 4.965 2.445 5.135 6.185 ; 
            RECT 6.255 2.445 6.425 6.185 ; 
            RECT 7.545 2.445 7.715 6.185 ; 
            RECT 8.835 2.445 9.005 6.185 ; 
            RECT 10.125 2.445 10.295 6.185 ; 
            RECT 11.415 2.445 11.585 6.185 ; 
            RECT 1.095 1.68 1.265 6.185 ; 
            RECT 11.415 1.68 11.585 6.185 ; 
            RECT 2.615 1.135 10.065 1.305 ; 
            RECT 0.205 0.205 12.475 0.455 ; 
            RECT 0.205 11.495 12.475 11.745 ; 
            RECT 0.205 0.205 0.455 11.745 ; 
            RECT 12.225 0.205 12.475 11.745 ; 
        LAYER met1 ;
            RECT 1.05 2.55 1.31 8.575 ; 
            RECT 2.34 2.55 2.6 8.575 ; 
            RECT 3.63 2.55 3.89 10.875 ; 
            RECT 4.92 2.55 5.18 8.575 ; 
            RECT 6.21 2.55 6.47 10.875 ; 
            RECT 7.5 2.55 7.76 8.575 ; 
            RECT 8.79 2.55 9.05 10.875 ; 
            RECT 10.08 2.55 10.34 8.575 ; 
            RECT 11.37 2.55 11.63 8.575 ; 
    END 
END switch_m6 
END LIBRARY 

