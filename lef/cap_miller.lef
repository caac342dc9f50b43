VERSION 5.8 ; 
MACRO cap_miller
    CLASS BLOCK  ;
    FOREIGN cap_miller 0 0 ;
    ORIGIN 0 0 ;
    SIZE 34.14 BY 33.66 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.04 31.74 1.81 32.51 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.625 1.545 1.995 29.915 ; 
        END 
    END BOT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 33.955 0.475 ; 
                RECT 0.185 33.185 33.955 33.475 ; 
                RECT 0.185 0.595 0.475 33.065 ; 
                RECT 33.665 0.595 33.955 33.065 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.165 0.205 33.975 0.455 ; 
            RECT 0.165 33.205 33.975 33.455 ; 
            RECT 0.205 0.575 0.455 33.085 ; 
            RECT 33.685 0.575 33.935 33.085 ; 
            RECT 0.205 0.33 0.455 33.33 ; 
            RECT 33.685 0.33 33.935 33.33 ; 
        LAYER met1 ;
            RECT 0.185 0.33 0.475 33.33 ; 
            RECT 33.665 0.33 33.955 33.33 ; 
        LAYER met3 ;
            RECT 1.625 1.035 33.105 30.425 ; 
            RECT 1.645 1.565 1.975 29.895 ; 
            RECT 1.06 31.76 1.79 32.49 ; 
            RECT 1.035 31.735 2.615 32.515 ; 
        LAYER met4 ;
            RECT 3.425 2.465 10.375 9.415 ; 
            RECT 2.025 5.44 3.425 6.44 ; 
            RECT 14.075 2.465 21.025 9.415 ; 
            RECT 12.675 5.44 14.075 6.44 ; 
            RECT 24.725 2.465 31.675 9.415 ; 
            RECT 23.325 5.44 24.725 6.44 ; 
            RECT 3.425 12.255 10.375 19.205 ; 
            RECT 2.025 15.23 3.425 16.23 ; 
            RECT 14.075 12.255 21.025 19.205 ; 
            RECT 12.675 15.23 14.075 16.23 ; 
            RECT 24.725 12.255 31.675 19.205 ; 
            RECT 23.325 15.23 24.725 16.23 ; 
            RECT 3.425 22.045 10.375 28.995 ; 
            RECT 2.025 25.02 3.425 26.02 ; 
            RECT 14.075 22.045 21.025 28.995 ; 
            RECT 12.675 25.02 14.075 26.02 ; 
            RECT 24.725 22.045 31.675 28.995 ; 
            RECT 23.325 25.02 24.725 26.02 ; 
            RECT 1.725 31.625 23.325 32.625 ; 
            RECT 1.725 5.44 2.025 32.625 ; 
            RECT 12.375 5.44 12.675 32.625 ; 
            RECT 23.025 5.44 23.325 32.625 ; 
    END 
END cap_miller 
END LIBRARY 

