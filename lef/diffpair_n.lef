VERSION 5.8 ; 
MACRO diffpair_n
    CLASS BLOCK  ;
    FOREIGN diffpair_n 0 0 ;
    ORIGIN 0 0 ;
    SIZE 9.79 BY 14.06 ;
    PIN D1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 7.465 5.385 7.725 11.825 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 7.965 5.985 8.225 12.425 ; 
        END 
    END D2 
    PIN G1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.535 4.67 1.795 11.11 ; 
        END 
    END G1 
    PIN G2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.035 1.06 1.295 7.5 ; 
        END 
    END G2 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 8.465 6.585 8.725 13.025 ; 
        END 
    END S 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 9.605 0.475 ; 
                RECT 0.185 13.585 9.605 13.875 ; 
                RECT 0.185 0.185 0.475 13.875 ; 
                RECT 9.315 0.185 9.605 13.875 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 2.175 2.295 2.345 4.335 ; 
            RECT 2.965 2.295 3.135 4.335 ; 
            RECT 3.755 2.295 3.925 4.335 ; 
            RECT 4.545 2.295 4.715 4.335 ; 
            RECT 5.335 2.295 5.505 4.335 ; 
            RECT 6.125 2.295 6.295 4.335 ; 
            RECT 6.915 2.295 7.085 4.335 ; 
            RECT 2.175 8.415 2.345 10.455 ; 
            RECT 2.965 8.415 3.135 10.455 ; 
            RECT 3.755 8.415 3.925 10.455 ; 
            RECT 4.545 8.415 4.715 10.455 ; 
            RECT 5.335 8.415 5.505 10.455 ; 
            RECT 6.125 8.415 6.295 10.455 ; 
            RECT 6.915 8.415 7.085 10.455 ; 
            RECT 3.195 4.745 4.485 4.915 ; 
            RECT 1.58 4.745 4.485 4.915 ; 
            RECT 1.58 4.745 1.75 4.915 ; 
            RECT 4.775 1.135 6.065 1.305 ; 
            RECT 1.08 1.135 6.065 1.305 ; 
            RECT 1.08 1.135 1.25 1.305 ; 
            RECT 2.175 1.68 2.345 4.335 ; 
            RECT 6.915 1.68 7.085 4.335 ; 
            RECT 4.775 10.865 6.065 11.035 ; 
            RECT 1.58 10.865 6.065 11.035 ; 
            RECT 1.58 10.865 1.75 11.035 ; 
            RECT 3.195 7.255 4.485 7.425 ; 
            RECT 1.08 7.255 4.485 7.425 ; 
            RECT 1.08 7.255 1.25 7.425 ; 
            RECT 2.175 7.8 2.345 10.455 ; 
            RECT 6.915 7.8 7.085 10.455 ; 
            RECT 0.205 0.205 9.585 0.455 ; 
            RECT 0.205 13.605 9.585 13.855 ; 
            RECT 0.205 0.205 0.455 13.855 ; 
            RECT 9.335 0.205 9.585 13.855 ; 
        LAYER met1 ;
            RECT 1.55 4.685 1.78 4.975 ; 
            RECT 1.05 1.075 1.28 1.365 ; 
            RECT 2.13 2.27 2.39 6.905 ; 
            RECT 2.13 6.585 2.39 6.905 ; 
            RECT 2.92 2.27 3.18 6.905 ; 
            RECT 2.92 6.585 3.18 6.905 ; 
            RECT 3.71 2.27 3.97 5.705 ; 
            RECT 3.71 5.385 3.97 5.705 ; 
            RECT 4.5 2.27 4.76 6.905 ; 
            RECT 4.5 6.585 4.76 6.905 ; 
            RECT 5.29 2.27 5.55 6.305 ; 
            RECT 5.29 5.985 5.55 6.305 ; 
            RECT 6.08 2.27 6.34 6.905 ; 
            RECT 6.08 6.585 6.34 6.905 ; 
            RECT 6.87 2.27 7.13 6.905 ; 
            RECT 6.87 6.585 7.13 6.905 ; 
            RECT 7.465 5.385 7.725 5.705 ; 
            RECT 7.965 5.985 8.225 6.305 ; 
            RECT 8.465 6.585 8.725 6.905 ; 
            RECT 1.55 10.805 1.78 11.095 ; 
            RECT 1.05 7.195 1.28 7.485 ; 
            RECT 2.13 8.39 2.39 13.025 ; 
            RECT 2.13 12.705 2.39 13.025 ; 
            RECT 2.92 8.39 3.18 13.025 ; 
            RECT 2.92 12.705 3.18 13.025 ; 
            RECT 3.71 8.39 3.97 12.425 ; 
            RECT 3.71 12.105 3.97 12.425 ; 
            RECT 4.5 8.39 4.76 13.025 ; 
            RECT 4.5 12.705 4.76 13.025 ; 
            RECT 5.29 8.39 5.55 11.825 ; 
            RECT 5.29 11.505 5.55 11.825 ; 
            RECT 6.08 8.39 6.34 13.025 ; 
            RECT 6.08 12.705 6.34 13.025 ; 
            RECT 6.87 8.39 7.13 13.025 ; 
            RECT 6.87 12.705 7.13 13.025 ; 
            RECT 7.465 11.505 7.725 11.825 ; 
            RECT 7.965 12.105 8.225 12.425 ; 
            RECT 8.465 12.705 8.725 13.025 ; 
        LAYER met2 ;
            RECT 2.1 6.615 2.42 6.875 ; 
            RECT 2.89 6.615 3.21 6.875 ; 
            RECT 3.68 5.415 4 5.675 ; 
            RECT 4.47 6.615 4.79 6.875 ; 
            RECT 5.26 6.015 5.58 6.275 ; 
            RECT 6.05 6.615 6.37 6.875 ; 
            RECT 6.84 6.615 7.16 6.875 ; 
            RECT 3.68 5.395 7.755 5.695 ; 
            RECT 7.435 5.415 7.755 5.675 ; 
            RECT 5.26 5.995 8.255 6.295 ; 
            RECT 7.935 6.015 8.255 6.275 ; 
            RECT 2.1 6.595 8.755 6.895 ; 
            RECT 8.435 6.615 8.755 6.875 ; 
            RECT 2.1 12.735 2.42 12.995 ; 
            RECT 2.89 12.735 3.21 12.995 ; 
            RECT 3.68 12.135 4 12.395 ; 
            RECT 4.47 12.735 4.79 12.995 ; 
            RECT 5.26 11.535 5.58 11.795 ; 
            RECT 6.05 12.735 6.37 12.995 ; 
            RECT 6.84 12.735 7.16 12.995 ; 
            RECT 5.26 11.515 7.755 11.815 ; 
            RECT 7.435 11.535 7.755 11.795 ; 
            RECT 3.68 12.115 8.255 12.415 ; 
            RECT 7.935 12.135 8.255 12.395 ; 
            RECT 2.1 12.715 8.755 13.015 ; 
            RECT 8.435 12.735 8.755 12.995 ; 
    END 
END diffpair_n 
END LIBRARY 

