VERSION 5.8 ; 
MACRO mirror_n_cascode
    CLASS BLOCK  ;
    FOREIGN mirror_n_cascode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 151.68 BY 24.88 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.005 21.745 113.62 22.045 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 5.9 22.345 125.9 22.645 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 12.04 22.945 119.76 23.245 ; 
        END 
    END OUT2 
    PIN MIDDLE1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 8.19 11.365 123.61 11.665 ; 
        END 
    END MIDDLE1 
    PIN MIDDLE2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 14.33 11.965 117.47 12.265 ; 
        END 
    END MIDDLE2 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 130.99 23.545 150.675 23.845 ; 
        END 
    END CG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 151.495 0.475 ; 
                RECT 0.185 24.405 151.495 24.695 ; 
                RECT 0.185 0.185 0.475 24.695 ; 
                RECT 151.205 0.185 151.495 24.695 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 2.125 1.775 2.295 9.595 ; 
            RECT 4.415 1.775 4.585 9.595 ; 
            RECT 5.975 1.775 6.145 9.595 ; 
            RECT 8.265 1.775 8.435 9.595 ; 
            RECT 10.555 1.775 10.725 9.595 ; 
            RECT 12.115 1.775 12.285 9.595 ; 
            RECT 14.405 1.775 14.575 9.595 ; 
            RECT 16.695 1.775 16.865 9.595 ; 
            RECT 18.255 1.775 18.425 9.595 ; 
            RECT 20.545 1.775 20.715 9.595 ; 
            RECT 22.835 1.775 23.005 9.595 ; 
            RECT 24.395 1.775 24.565 9.595 ; 
            RECT 26.685 1.775 26.855 9.595 ; 
            RECT 28.975 1.775 29.145 9.595 ; 
            RECT 30.535 1.775 30.705 9.595 ; 
            RECT 32.825 1.775 32.995 9.595 ; 
            RECT 35.115 1.775 35.285 9.595 ; 
            RECT 36.675 1.775 36.845 9.595 ; 
            RECT 38.965 1.775 39.135 9.595 ; 
            RECT 41.255 1.775 41.425 9.595 ; 
            RECT 42.815 1.775 42.985 9.595 ; 
            RECT 45.105 1.775 45.275 9.595 ; 
            RECT 47.395 1.775 47.565 9.595 ; 
            RECT 48.955 1.775 49.125 9.595 ; 
            RECT 51.245 1.775 51.415 9.595 ; 
            RECT 53.535 1.775 53.705 9.595 ; 
            RECT 55.095 1.775 55.265 9.595 ; 
            RECT 57.385 1.775 57.555 9.595 ; 
            RECT 59.675 1.775 59.845 9.595 ; 
            RECT 61.235 1.775 61.405 9.595 ; 
            RECT 63.525 1.775 63.695 9.595 ; 
            RECT 65.815 1.775 65.985 9.595 ; 
            RECT 68.105 1.775 68.275 9.595 ; 
            RECT 70.395 1.775 70.565 9.595 ; 
            RECT 71.955 1.775 72.125 9.595 ; 
            RECT 74.245 1.775 74.415 9.595 ; 
            RECT 76.535 1.775 76.705 9.595 ; 
            RECT 78.095 1.775 78.265 9.595 ; 
            RECT 80.385 1.775 80.555 9.595 ; 
            RECT 82.675 1.775 82.845 9.595 ; 
            RECT 84.235 1.775 84.405 9.595 ; 
            RECT 86.525 1.775 86.695 9.595 ; 
            RECT 88.815 1.775 88.985 9.595 ; 
            RECT 90.375 1.775 90.545 9.595 ; 
            RECT 92.665 1.775 92.835 9.595 ; 
            RECT 94.955 1.775 95.125 9.595 ; 
            RECT 96.515 1.775 96.685 9.595 ; 
            RECT 98.805 1.775 98.975 9.595 ; 
            RECT 101.095 1.775 101.265 9.595 ; 
            RECT 102.655 1.775 102.825 9.595 ; 
            RECT 104.945 1.775 105.115 9.595 ; 
            RECT 107.235 1.775 107.405 9.595 ; 
            RECT 108.795 1.775 108.965 9.595 ; 
            RECT 111.085 1.775 111.255 9.595 ; 
            RECT 113.375 1.775 113.545 9.595 ; 
            RECT 114.935 1.775 115.105 9.595 ; 
            RECT 117.225 1.775 117.395 9.595 ; 
            RECT 119.515 1.775 119.685 9.595 ; 
            RECT 121.075 1.775 121.245 9.595 ; 
            RECT 123.365 1.775 123.535 9.595 ; 
            RECT 125.655 1.775 125.825 9.595 ; 
            RECT 127.215 1.775 127.385 9.595 ; 
            RECT 129.505 1.775 129.675 9.595 ; 
            RECT 136.79 1.775 136.96 9.595 ; 
            RECT 139.08 1.775 139.25 9.595 ; 
            RECT 141.37 1.775 141.54 9.595 ; 
            RECT 143.66 1.775 143.83 9.595 ; 
            RECT 2.125 13.435 2.295 21.255 ; 
            RECT 4.415 13.435 4.585 21.255 ; 
            RECT 5.975 13.435 6.145 21.255 ; 
            RECT 8.265 13.435 8.435 21.255 ; 
            RECT 10.555 13.435 10.725 21.255 ; 
            RECT 12.115 13.435 12.285 21.255 ; 
            RECT 14.405 13.435 14.575 21.255 ; 
            RECT 16.695 13.435 16.865 21.255 ; 
            RECT 18.255 13.435 18.425 21.255 ; 
            RECT 20.545 13.435 20.715 21.255 ; 
            RECT 22.835 13.435 23.005 21.255 ; 
            RECT 24.395 13.435 24.565 21.255 ; 
            RECT 26.685 13.435 26.855 21.255 ; 
            RECT 28.975 13.435 29.145 21.255 ; 
            RECT 30.535 13.435 30.705 21.255 ; 
            RECT 32.825 13.435 32.995 21.255 ; 
            RECT 35.115 13.435 35.285 21.255 ; 
            RECT 36.675 13.435 36.845 21.255 ; 
            RECT 38.965 13.435 39.135 21.255 ; 
            RECT 41.255 13.435 41.425 21.255 ; 
            RECT 42.815 13.435 42.985 21.255 ; 
            RECT 45.105 13.435 45.275 21.255 ; 
            RECT 47.395 13.435 47.565 21.255 ; 
            RECT 48.955 13.435 49.125 21.255 ; 
            RECT 51.245 13.435 51.415 21.255 ; 
            RECT 53.535 13.435 53.705 21.255 ; 
            RECT 55.095 13.435 55.265 21.255 ; 
            RECT 57.385 13.435 57.555 21.255 ; 
            RECT 59.675 13.435 59.845 21.255 ; 
            RECT 61.235 13.435 61.405 21.255 ; 
            RECT 63.525 13.435 63.695 21.255 ; 
            RECT 65.815 13.435 65.985 21.255 ; 
            RECT 68.105 13.435 68.275 21.255 ; 
            RECT 70.395 13.435 70.565 21.255 ; 
            RECT 71.955 13.435 72.125 21.255 ; 
            RECT 74.245 13.435 74.415 21.255 ; 
            RECT 76.535 13.435 76.705 21.255 ; 
            RECT 78.095 13.435 78.265 21.255 ; 
            RECT 80.385 13.435 80.555 21.255 ; 
            RECT 82.675 13.435 82.845 21.255 ; 
            RECT 84.235 13.435 84.405 21.255 ; 
            RECT 86.525 13.435 86.695 21.255 ; 
            RECT 88.815 13.435 88.985 21.255 ; 
            RECT 90.375 13.435 90.545 21.255 ; 
            RECT 92.665 13.435 92.835 21.255 ; 
            RECT 94.955 13.435 95.125 21.255 ; 
            RECT 96.515 13.435 96.685 21.255 ; 
            RECT 98.805 13.435 98.975 21.255 ; 
            RECT 101.095 13.435 101.265 21.255 ; 
            RECT 102.655 13.435 102.825 21.255 ; 
            RECT 104.945 13.435 105.115 21.255 ; 
            RECT 107.235 13.435 107.405 21.255 ; 
            RECT 108.795 13.435 108.965 21.255 ; 
            RECT 111.085 13.435 111.255 21.255 ; 
            RECT 113.375 13.435 113.545 21.255 ; 
            RECT 114.935 13.435 115.105 21.255 ; 
            RECT 117.225 13.435 117.395 21.255 ; 
            RECT 119.515 13.435 119.685 21.255 ; 
            RECT 121.075 13.435 121.245 21.255 ; 
            RECT 123.365 13.435 123.535 21.255 ; 
            RECT 125.655 13.435 125.825 21.255 ; 
            RECT 127.215 13.435 127.385 21.255 ; 
            RECT 129.505 13.435 129.675 21.255 ; 
            RECT 131.065 13.435 131.235 21.255 ; 
            RECT 133.355 13.435 133.525 21.255 ; 
            RECT 135.645 13.435 135.815 21.255 ; 
            RECT 137.935 13.435 138.105 21.255 ; 
            RECT 140.225 13.435 140.395 21.255 ; 
            RECT 142.515 13.435 142.685 21.255 ; 
            RECT 144.805 13.435 144.975 21.255 ; 
            RECT 147.095 13.435 147.265 21.255 ; 
            RECT 149.385 13.435 149.555 21.255 ; 
            RECT 6.205 10.115 125.595 10.285 ; 
            RECT 137.02 10.115 143.6 10.285 ; 
            RECT 6.705 12.745 148.825 12.915 ; 
            RECT 2.125 1.05 2.295 9.595 ; 
            RECT 129.505 1.05 129.675 9.595 ; 
            RECT 2.125 13.435 2.295 21.98 ; 
            RECT 129.505 13.435 129.675 21.98 ; 
            RECT 1.08 10.115 125.595 10.285 ; 
            RECT 1.08 10.115 1.25 10.285 ; 
            RECT 137.02 10.115 150.6 10.285 ; 
            RECT 6.705 12.745 150.6 12.915 ; 
            RECT 150.43 10.115 150.6 10.285 ; 
            RECT 150.43 12.745 150.6 12.915 ; 
            RECT 0.205 0.205 151.475 0.455 ; 
            RECT 0.205 24.425 151.475 24.675 ; 
            RECT 0.205 0.205 0.455 24.675 ; 
            RECT 151.225 0.205 151.475 24.675 ; 
        LAYER met1 ;
            RECT 1.05 10.055 1.28 10.345 ; 
            RECT 1.035 10.055 1.295 22.055 ; 
            RECT 1.035 21.735 1.295 22.055 ; 
            RECT 150.4 10.055 150.63 10.345 ; 
            RECT 150.4 12.685 150.63 12.975 ; 
            RECT 150.385 10.055 150.645 23.855 ; 
            RECT 150.385 23.535 150.645 23.855 ; 
            RECT 2.08 0.185 2.34 9.61 ; 
            RECT 4.37 0.185 4.63 9.61 ; 
            RECT 5.93 0.185 6.19 9.61 ; 
            RECT 8.22 1.76 8.48 21.27 ; 
            RECT 8.22 11.355 8.48 11.675 ; 
            RECT 10.51 0.185 10.77 9.61 ; 
            RECT 12.07 0.185 12.33 9.61 ; 
            RECT 14.36 1.76 14.62 21.27 ; 
            RECT 14.36 11.955 14.62 12.275 ; 
            RECT 16.65 0.185 16.91 9.61 ; 
            RECT 18.21 0.185 18.47 9.61 ; 
            RECT 20.5 1.76 20.76 21.27 ; 
            RECT 20.5 10.755 20.76 11.075 ; 
            RECT 22.79 0.185 23.05 9.61 ; 
            RECT 24.35 0.185 24.61 9.61 ; 
            RECT 26.64 1.76 26.9 21.27 ; 
            RECT 26.64 11.355 26.9 11.675 ; 
            RECT 28.93 0.185 29.19 9.61 ; 
            RECT 30.49 0.185 30.75 9.61 ; 
            RECT 32.78 1.76 33.04 21.27 ; 
            RECT 32.78 11.955 33.04 12.275 ; 
            RECT 35.07 0.185 35.33 9.61 ; 
            RECT 36.63 0.185 36.89 9.61 ; 
            RECT 38.92 1.76 39.18 21.27 ; 
            RECT 38.92 11.355 39.18 11.675 ; 
            RECT 41.21 0.185 41.47 9.61 ; 
            RECT 42.77 0.185 43.03 9.61 ; 
            RECT 45.06 1.76 45.32 21.27 ; 
            RECT 45.06 11.955 45.32 12.275 ; 
            RECT 47.35 0.185 47.61 9.61 ; 
            RECT 48.91 0.185 49.17 9.61 ; 
            RECT 51.2 1.76 51.46 21.27 ; 
            RECT 51.2 10.755 51.46 11.075 ; 
            RECT 53.49 0.185 53.75 9.61 ; 
            RECT 55.05 0.185 55.31 9.61 ; 
            RECT 57.34 1.76 57.6 21.27 ; 
            RECT 57.34 11.355 57.6 11.675 ; 
            RECT 59.63 0.185 59.89 9.61 ; 
            RECT 61.19 0.185 61.45 9.61 ; 
            RECT 63.48 1.76 63.74 21.27 ; 
            RECT 63.48 11.955 63.74 12.275 ; 
            RECT 65.77 0.185 66.03 9.61 ; 
            RECT 68.06 1.76 68.32 21.27 ; 
            RECT 68.06 11.955 68.32 12.275 ; 
            RECT 70.35 0.185 70.61 9.61 ; 
            RECT 71.91 0.185 72.17 9.61 ; 
            RECT 74.2 1.76 74.46 21.27 ; 
            RECT 74.2 11.355 74.46 11.675 ; 
            RECT 76.49 0.185 76.75 9.61 ; 
            RECT 78.05 0.185 78.31 9.61 ; 
            RECT 80.34 1.76 80.6 21.27 ; 
            RECT 80.34 10.755 80.6 11.075 ; 
            RECT 82.63 0.185 82.89 9.61 ; 
            RECT 84.19 0.185 84.45 9.61 ; 
            RECT 86.48 1.76 86.74 21.27 ; 
            RECT 86.48 11.955 86.74 12.275 ; 
            RECT 88.77 0.185 89.03 9.61 ; 
            RECT 90.33 0.185 90.59 9.61 ; 
            RECT 92.62 1.76 92.88 21.27 ; 
            RECT 92.62 11.355 92.88 11.675 ; 
            RECT 94.91 0.185 95.17 9.61 ; 
            RECT 96.47 0.185 96.73 9.61 ; 
            RECT 98.76 1.76 99.02 21.27 ; 
            RECT 98.76 11.955 99.02 12.275 ; 
            RECT 101.05 0.185 101.31 9.61 ; 
            RECT 102.61 0.185 102.87 9.61 ; 
            RECT 104.9 1.76 105.16 21.27 ; 
            RECT 104.9 11.355 105.16 11.675 ; 
            RECT 107.19 0.185 107.45 9.61 ; 
            RECT 108.75 0.185 109.01 9.61 ; 
            RECT 111.04 1.76 111.3 21.27 ; 
            RECT 111.04 10.755 111.3 11.075 ; 
            RECT 113.33 0.185 113.59 9.61 ; 
            RECT 114.89 0.185 115.15 9.61 ; 
            RECT 117.18 1.76 117.44 21.27 ; 
            RECT 117.18 11.955 117.44 12.275 ; 
            RECT 119.47 0.185 119.73 9.61 ; 
            RECT 121.03 0.185 121.29 9.61 ; 
            RECT 123.32 1.76 123.58 21.27 ; 
            RECT 123.32 11.355 123.58 11.675 ; 
            RECT 125.61 0.185 125.87 9.61 ; 
            RECT 127.17 0.185 127.43 9.61 ; 
            RECT 129.46 0.185 129.72 9.61 ; 
            RECT 136.745 0.185 137.005 9.61 ; 
            RECT 139.035 1.76 139.295 11.075 ; 
            RECT 139.035 10.755 139.295 11.075 ; 
            RECT 141.325 0.185 141.585 9.61 ; 
            RECT 143.615 1.76 143.875 11.075 ; 
            RECT 143.615 10.755 143.875 11.075 ; 
            RECT 2.08 13.42 2.34 24.695 ; 
            RECT 4.37 13.42 4.63 24.695 ; 
            RECT 5.93 13.42 6.19 22.655 ; 
            RECT 5.93 22.335 6.19 22.655 ; 
            RECT 10.51 13.42 10.77 22.655 ; 
            RECT 10.51 22.335 10.77 22.655 ; 
            RECT 12.07 13.42 12.33 23.255 ; 
            RECT 12.07 22.935 12.33 23.255 ; 
            RECT 16.65 13.42 16.91 23.255 ; 
            RECT 16.65 22.935 16.91 23.255 ; 
            RECT 18.21 13.42 18.47 22.055 ; 
            RECT 18.21 21.735 18.47 22.055 ; 
            RECT 22.79 13.42 23.05 22.055 ; 
            RECT 22.79 21.735 23.05 22.055 ; 
            RECT 24.35 13.42 24.61 22.655 ; 
            RECT 24.35 22.335 24.61 22.655 ; 
            RECT 28.93 13.42 29.19 22.655 ; 
            RECT 28.93 22.335 29.19 22.655 ; 
            RECT 30.49 13.42 30.75 23.255 ; 
            RECT 30.49 22.935 30.75 23.255 ; 
            RECT 35.07 13.42 35.33 23.255 ; 
            RECT 35.07 22.935 35.33 23.255 ; 
            RECT 36.63 13.42 36.89 22.655 ; 
            RECT 36.63 22.335 36.89 22.655 ; 
            RECT 41.21 13.42 41.47 22.655 ; 
            RECT 41.21 22.335 41.47 22.655 ; 
            RECT 42.77 13.42 43.03 23.255 ; 
            RECT 42.77 22.935 43.03 23.255 ; 
            RECT 47.35 13.42 47.61 23.255 ; 
            RECT 47.35 22.935 47.61 23.255 ; 
            RECT 48.91 13.42 49.17 22.055 ; 
            RECT 48.91 21.735 49.17 22.055 ; 
            RECT 53.49 13.42 53.75 22.055 ; 
            RECT 53.49 21.735 53.75 22.055 ; 
            RECT 55.05 13.42 55.31 22.655 ; 
            RECT 55.05 22.335 55.31 22.655 ; 
            RECT 59.63 13.42 59.89 22.655 ; 
            RECT 59.63 22.335 59.89 22.655 ; 
            RECT 61.19 13.42 61.45 23.255 ; 
            RECT 61.19 22.935 61.45 23.255 ; 
            RECT 65.77 13.42 66.03 23.255 ; 
            RECT 65.77 22.935 66.03 23.255 ; 
            RECT 70.35 13.42 70.61 23.255 ; 
            RECT 70.35 22.935 70.61 23.255 ; 
            RECT 71.91 13.42 72.17 22.655 ; 
            RECT 71.91 22.335 72.17 22.655 ; 
            RECT 76.49 13.42 76.75 22.655 ; 
            RECT 76.49 22.335 76.75 22.655 ; 
            RECT 78.05 13.42 78.31 22.055 ; 
            RECT 78.05 21.735 78.31 22.055 ; 
            RECT 82.63 13.42 82.89 22.055 ; 
            RECT 82.63 21.735 82.89 22.055 ; 
            RECT 84.19 13.42 84.45 23.255 ; 
            RECT 84.19 22.935 84.45 23.255 ; 
            RECT 88.77 13.42 89.03 23.255 ; 
            RECT 88.77 22.935 89.03 23.255 ; 
            RECT 90.33 13.42 90.59 22.655 ; 
            RECT 90.33 22.335 90.59 22.655 ; 
            RECT 94.91 13.42 95.17 22.655 ; 
            RECT 94.91 22.335 95.17 22.655 ; 
            RECT 96.47 13.42 96.73 23.255 ; 
            RECT 96.47 22.935 96.73 23.255 ; 
            RECT 101.05 13.42 101.31 23.255 ; 
            RECT 101.05 22.935 101.31 23.255 ; 
            RECT 102.61 13.42 102.87 22.655 ; 
            RECT 102.61 22.335 102.87 22.655 ; 
            RECT 107.19 13.42 107.45 22.655 ; 
            RECT 107.19 22.335 107.45 22.655 ; 
            RECT 108.75 13.42 109.01 22.055 ; 
            RECT 108.75 21.735 109.01 22.055 ; 
            RECT 113.33 13.42 113.59 22.055 ; 
            RECT 113.33 21.735 113.59 22.055 ; 
            RECT 114.89 13.42 115.15 23.255 ; 
            RECT 114.89 22.935 115.15 23.255 ; 
            RECT 119.47 13.42 119.73 23.255 ; 
            RECT 119.47 22.935 119.73 23.255 ; 
            RECT 121.03 13.42 121.29 22.655 ; 
            RECT 121.03 22.335 121.29 22.655 ; 
            RECT 125.61 13.42 125.87 22.655 ; 
            RECT 125.61 22.335 125.87 22.655 ; 
            RECT 127.17 13.42 127.43 24.695 ; 
            RECT 129.46 13.42 129.72 24.695 ; 
            RECT 131.02 13.42 131.28 23.855 ; 
            RECT 131.02 23.535 131.28 23.855 ; 
            RECT 133.31 11.955 133.57 21.27 ; 
            RECT 133.31 11.955 133.57 12.275 ; 
            RECT 135.6 13.42 135.86 23.855 ; 
            RECT 135.6 23.535 135.86 23.855 ; 
            RECT 137.89 11.955 138.15 21.27 ; 
            RECT 137.89 11.955 138.15 12.275 ; 
            RECT 140.18 13.42 140.44 23.855 ; 
            RECT 140.18 23.535 140.44 23.855 ; 
            RECT 142.47 11.955 142.73 21.27 ; 
            RECT 142.47 11.955 142.73 12.275 ; 
            RECT 144.76 13.42 145.02 23.855 ; 
            RECT 144.76 23.535 145.02 23.855 ; 
            RECT 147.05 11.955 147.31 21.27 ; 
            RECT 147.05 11.955 147.31 12.275 ; 
            RECT 149.34 13.42 149.6 23.855 ; 
            RECT 149.34 23.535 149.6 23.855 ; 
        LAYER met2 ;
            RECT 1.005 21.765 1.325 22.025 ; 
            RECT 150.355 23.565 150.675 23.825 ; 
            RECT 8.19 11.385 8.51 11.645 ; 
            RECT 14.33 11.985 14.65 12.245 ; 
            RECT 20.47 10.785 20.79 11.045 ; 
            RECT 26.61 11.385 26.93 11.645 ; 
            RECT 32.75 11.985 33.07 12.245 ; 
            RECT 38.89 11.385 39.21 11.645 ; 
            RECT 45.03 11.985 45.35 12.245 ; 
            RECT 51.17 10.785 51.49 11.045 ; 
            RECT 57.31 11.385 57.63 11.645 ; 
            RECT 63.45 11.985 63.77 12.245 ; 
            RECT 68.03 11.985 68.35 12.245 ; 
            RECT 74.17 11.385 74.49 11.645 ; 
            RECT 80.31 10.785 80.63 11.045 ; 
            RECT 86.45 11.985 86.77 12.245 ; 
            RECT 92.59 11.385 92.91 11.645 ; 
            RECT 98.73 11.985 99.05 12.245 ; 
            RECT 104.87 11.385 105.19 11.645 ; 
            RECT 111.01 10.785 111.33 11.045 ; 
            RECT 117.15 11.985 117.47 12.245 ; 
            RECT 123.29 11.385 123.61 11.645 ; 
            RECT 139.005 10.785 139.325 11.045 ; 
            RECT 143.585 10.785 143.905 11.045 ; 
            RECT 5.9 22.365 6.22 22.625 ; 
            RECT 10.48 22.365 10.8 22.625 ; 
            RECT 12.04 22.965 12.36 23.225 ; 
            RECT 16.62 22.965 16.94 23.225 ; 
            RECT 18.18 21.765 18.5 22.025 ; 
            RECT 22.76 21.765 23.08 22.025 ; 
            RECT 24.32 22.365 24.64 22.625 ; 
            RECT 28.9 22.365 29.22 22.625 ; 
            RECT 30.46 22.965 30.78 23.225 ; 
            RECT 35.04 22.965 35.36 23.225 ; 
            RECT 36.6 22.365 36.92 22.625 ; 
            RECT 41.18 22.365 41.5 22.625 ; 
            RECT 42.74 22.965 43.06 23.225 ; 
            RECT 47.32 22.965 47.64 23.225 ; 
            RECT 48.88 21.765 49.2 22.025 ; 
            RECT 53.46 21.765 53.78 22.025 ; 
            RECT 55.02 22.365 55.34 22.625 ; 
            RECT 59.6 22.365 59.92 22.625 ; 
            RECT 61.16 22.965 61.48 23.225 ; 
            RECT 65.74 22.965 66.06 23.225 ; 
            RECT 70.32 22.965 70.64 23.225 ; 
            RECT 71.88 22.365 72.2 22.625 ; 
            RECT 76.46 22.365 76.78 22.625 ; 
            RECT 78.02 21.765 78.34 22.025 ; 
            RECT 82.6 21.765 82.92 22.025 ; 
            RECT 84.16 22.965 84.48 23.225 ; 
            RECT 88.74 22.965 89.06 23.225 ; 
            RECT 90.3 22.365 90.62 22.625 ; 
            RECT 94.88 22.365 95.2 22.625 ; 
            RECT 96.44 22.965 96.76 23.225 ; 
            RECT 101.02 22.965 101.34 23.225 ; 
            RECT 102.58 22.365 102.9 22.625 ; 
            RECT 107.16 22.365 107.48 22.625 ; 
            RECT 108.72 21.765 109.04 22.025 ; 
            RECT 113.3 21.765 113.62 22.025 ; 
            RECT 114.86 22.965 115.18 23.225 ; 
            RECT 119.44 22.965 119.76 23.225 ; 
            RECT 121 22.365 121.32 22.625 ; 
            RECT 125.58 22.365 125.9 22.625 ; 
            RECT 130.99 23.565 131.31 23.825 ; 
            RECT 133.28 11.985 133.6 12.245 ; 
            RECT 135.57 23.565 135.89 23.825 ; 
            RECT 137.86 11.985 138.18 12.245 ; 
            RECT 140.15 23.565 140.47 23.825 ; 
            RECT 142.44 11.985 142.76 12.245 ; 
            RECT 144.73 23.565 145.05 23.825 ; 
            RECT 147.02 11.985 147.34 12.245 ; 
            RECT 149.31 23.565 149.63 23.825 ; 
            RECT 20.47 10.765 111.33 11.065 ; 
            RECT 133.28 10.765 147.34 12.265 ; 
    END 
END mirror_n_cascode 
END LIBRARY 

