VERSION 5.8 ; 
MACRO cap_2x2
    CLASS BLOCK  ;
    FOREIGN cap_2x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 28.4 BY 29.85 ;
    PIN A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 7.15 27.93 7.92 28.7 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 13.25 1.15 14.02 1.92 ; 
        END 
    END B 
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 3.74 1.405 26.11 ; 
        END 
    END BOT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 28.215 0.475 ; 
                RECT 0.185 29.375 28.215 29.665 ; 
                RECT 0.185 0.595 0.475 29.255 ; 
                RECT 27.925 0.595 28.215 29.255 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.165 0.205 28.235 0.455 ; 
            RECT 0.165 29.395 28.235 29.645 ; 
            RECT 0.205 0.575 0.455 29.275 ; 
            RECT 27.945 0.575 28.195 29.275 ; 
            RECT 0.205 0.33 0.455 29.52 ; 
            RECT 27.945 0.33 28.195 29.52 ; 
        LAYER met1 ;
            RECT 0.185 0.33 0.475 29.52 ; 
            RECT 27.925 0.33 28.215 29.52 ; 
        LAYER met3 ;
            RECT 1.035 3.235 27.365 26.615 ; 
            RECT 1.055 3.76 1.385 26.09 ; 
            RECT 7.17 27.95 7.9 28.68 ; 
            RECT 7.145 27.925 8.725 28.705 ; 
            RECT 13.27 1.17 14 1.9 ; 
            RECT 13.245 1.145 14.825 1.925 ; 
        LAYER met4 ;
            RECT 1.835 3.665 6.835 8.665 ; 
            RECT 1.835 3.26 6.835 3.665 ; 
            RECT 8.535 3.665 13.535 8.665 ; 
            RECT 8.535 3.26 13.535 3.665 ; 
            RECT 15.235 3.665 20.235 8.665 ; 
            RECT 15.235 3.26 20.235 3.665 ; 
            RECT 21.935 3.665 26.935 8.665 ; 
            RECT 21.935 3.26 26.935 3.665 ; 
            RECT 1.835 9.505 6.835 14.505 ; 
            RECT 1.43 9.505 1.835 14.505 ; 
            RECT 9.535 10.505 12.535 13.505 ; 
            RECT 12.535 11.505 13.935 12.505 ; 
            RECT 16.235 10.505 19.235 13.505 ; 
            RECT 14.835 11.505 16.235 12.505 ; 
            RECT 21.935 9.505 26.935 14.505 ; 
            RECT 26.935 9.505 27.34 14.505 ; 
            RECT 1.835 15.345 6.835 20.345 ; 
            RECT 1.43 15.345 1.835 20.345 ; 
            RECT 9.535 16.345 12.535 19.345 ; 
            RECT 8.135 17.345 9.535 18.345 ; 
            RECT 16.235 16.345 19.235 19.345 ; 
            RECT 19.235 17.345 20.635 18.345 ; 
            RECT 21.935 15.345 26.935 20.345 ; 
            RECT 26.935 15.345 27.34 20.345 ; 
            RECT 1.835 21.185 6.835 26.185 ; 
            RECT 1.835 26.185 6.835 26.59 ; 
            RECT 8.535 21.185 13.535 26.185 ; 
            RECT 8.535 26.185 13.535 26.59 ; 
            RECT 15.235 21.185 20.235 26.185 ; 
            RECT 15.235 26.185 20.235 26.59 ; 
            RECT 21.935 21.185 26.935 26.185 ; 
            RECT 21.935 26.185 26.935 26.59 ; 
            RECT 7.835 27.815 14.835 28.815 ; 
            RECT 7.835 17.345 8.135 28.815 ; 
            RECT 14.535 11.505 14.835 28.815 ; 
            RECT 13.935 1.035 20.935 2.035 ; 
            RECT 13.935 1.035 14.235 12.505 ; 
            RECT 20.635 1.035 20.935 18.345 ; 
    END 
END cap_2x2 
END LIBRARY 

