VERSION 5.8 ; 
MACRO cap_miller
    CLASS BLOCK  ;
    FOREIGN cap_miller 0 0 ;
    ORIGIN 0 0 ;
    SIZE 54.85 BY 53.24 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 11.1 51.32 11.87 52.09 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 1.535 1.405 49.505 ; 
        END 
    END BOT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 54.665 0.475 ; 
                RECT 0.185 52.765 54.665 53.055 ; 
                RECT 0.185 0.595 0.475 52.645 ; 
                RECT 54.375 0.595 54.665 52.645 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.165 0.205 54.685 0.455 ; 
            RECT 0.165 52.785 54.685 53.035 ; 
            RECT 0.205 0.575 0.455 52.665 ; 
            RECT 54.395 0.575 54.645 52.665 ; 
            RECT 0.205 0.33 0.455 52.91 ; 
            RECT 54.395 0.33 54.645 52.91 ; 
        LAYER met1 ;
            RECT 0.185 0.33 0.475 52.91 ; 
            RECT 54.375 0.33 54.665 52.91 ; 
        LAYER met3 ;
            RECT 1.035 1.035 53.815 50.005 ; 
            RECT 1.055 1.555 1.385 49.485 ; 
            RECT 11.12 51.34 11.85 52.07 ; 
            RECT 11.095 51.315 12.675 52.095 ; 
        LAYER met4 ;
            RECT 1.835 1.465 10.785 10.415 ; 
            RECT 1.835 1.06 10.785 1.465 ; 
            RECT 12.485 1.465 21.435 10.415 ; 
            RECT 12.485 1.06 21.435 1.465 ; 
            RECT 23.135 1.465 32.085 10.415 ; 
            RECT 23.135 1.06 32.085 1.465 ; 
            RECT 33.785 1.465 42.735 10.415 ; 
            RECT 33.785 1.06 42.735 1.465 ; 
            RECT 44.435 1.465 53.385 10.415 ; 
            RECT 44.435 1.06 53.385 1.465 ; 
            RECT 1.835 11.255 10.785 20.205 ; 
            RECT 1.43 11.255 1.835 20.205 ; 
            RECT 13.485 12.255 20.435 19.205 ; 
            RECT 12.085 15.23 13.485 16.23 ; 
            RECT 24.135 12.255 31.085 19.205 ; 
            RECT 22.735 15.23 24.135 16.23 ; 
            RECT 34.785 12.255 41.735 19.205 ; 
            RECT 33.385 15.23 34.785 16.23 ; 
            RECT 44.435 11.255 53.385 20.205 ; 
            RECT 53.385 11.255 53.79 20.205 ; 
            RECT 1.835 21.045 10.785 29.995 ; 
            RECT 1.43 21.045 1.835 29.995 ; 
            RECT 13.485 22.045 20.435 28.995 ; 
            RECT 12.085 25.02 13.485 26.02 ; 
            RECT 24.135 22.045 31.085 28.995 ; 
            RECT 22.735 25.02 24.135 26.02 ; 
            RECT 34.785 22.045 41.735 28.995 ; 
            RECT 33.385 25.02 34.785 26.02 ; 
            RECT 44.435 21.045 53.385 29.995 ; 
            RECT 53.385 21.045 53.79 29.995 ; 
            RECT 1.835 30.835 10.785 39.785 ; 
            RECT 1.43 30.835 1.835 39.785 ; 
            RECT 13.485 31.835 20.435 38.785 ; 
            RECT 12.085 34.81 13.485 35.81 ; 
            RECT 24.135 31.835 31.085 38.785 ; 
            RECT 22.735 34.81 24.135 35.81 ; 
            RECT 34.785 31.835 41.735 38.785 ; 
            RECT 33.385 34.81 34.785 35.81 ; 
            RECT 44.435 30.835 53.385 39.785 ; 
            RECT 53.385 30.835 53.79 39.785 ; 
            RECT 1.835 40.625 10.785 49.575 ; 
            RECT 1.835 49.575 10.785 49.98 ; 
            RECT 12.485 40.625 21.435 49.575 ; 
            RECT 12.485 49.575 21.435 49.98 ; 
            RECT 23.135 40.625 32.085 49.575 ; 
            RECT 23.135 49.575 32.085 49.98 ; 
            RECT 33.785 40.625 42.735 49.575 ; 
            RECT 33.785 49.575 42.735 49.98 ; 
            RECT 44.435 40.625 53.385 49.575 ; 
            RECT 44.435 49.575 53.385 49.98 ; 
            RECT 11.785 51.205 33.385 52.205 ; 
            RECT 11.785 15.23 12.085 52.205 ; 
            RECT 22.435 15.23 22.735 52.205 ; 
            RECT 33.085 15.23 33.385 52.205 ; 
    END 
END cap_miller 
END LIBRARY 

