VERSION 5.8 ; 
MACRO switch_m6
    CLASS BLOCK  ;
    FOREIGN switch_m6 0 0 ;
    ORIGIN 0 0 ;
    SIZE 8.68 BY 11.95 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.6 8.915 6.08 10.915 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 2.115 1.105 6.565 1.335 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.02 6.615 7.66 8.615 ; 
        END 
    END S 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 8.495 0.475 ; 
                RECT 0.185 11.475 8.495 11.765 ; 
                RECT 0.185 0.185 0.475 11.765 ; 
                RECT 8.205 0.185 8.495 11.765 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.095 2.445 1.265 6.185 ; 
            RECT 1.885 2.445 2.055 6.185 ; 
            RECT 2.675 2.445 2.845 6.185 ; 
            RECT 3.465 2.445 3.635 6.185 ; 
            RECT 4.255 2.445 4.425 6.185 ; 
            RECT 5.045 2.445 5.215 6.185 ; 
            RECT 5.835 2.445 6.005 6.185 ; 
            RECT 6.625 2.445 6.795 6.185 ; 
            RECT 7.415 2.445 7.585 6.185 ; 
            RECT 1.095 1.68 1.265 6.185 ; 
            RECT 7.415 1.68 7.585 6.185 ; 
            RECT 2.115 1.135 6.565 1.305 ; 
            RECT 0.205 0.205 8.475 0.455 ; 
            RECT 0.205 11.495 8.475 11.745 ; 
            RECT 0.205 0.205 0.455 11.745 ; 
            RECT 8.225 0.205 8.475 11.745 ; 
        LAYER met1 ;
            RECT 1.05 2.55 1.31 8.575 ; 
            RECT 1.84 2.55 2.1 8.575 ; 
            RECT 2.63 2.55 2.89 10.875 ; 
            RECT 3.42 2.55 3.68 8.575 ; 
            RECT 4.21 2.55 4.47 10.875 ; 
            RECT 5 2.55 5.26 8.575 ; 
            RECT 5.79 2.55 6.05 10.875 ; 
            RECT 6.58 2.55 6.84 8.575 ; 
            RECT 7.37 2.55 7.63 8.575 ; 
    END 
END switch_m6 
END LIBRARY 

