VERSION 5.8 ; 
MACRO mirror_n_cascode
    CLASS BLOCK  ;
    FOREIGN mirror_n_cascode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 157.32 BY 47.1 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.805 20.745 96.92 21.045 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 11.2 21.345 155.715 21.645 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 20.34 21.945 156.315 22.245 ; 
        END 
    END OUT2 
    PIN MIDDLE1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.605 13.365 113.91 13.665 ; 
        END 
    END MIDDLE1 
    PIN MIDDLE2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.005 13.965 104.77 14.265 ; 
        END 
    END MIDDLE2 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 123.29 22.545 155.115 22.845 ; 
        END 
    END CG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 157.135 0.475 ; 
                RECT 0.185 46.625 157.135 46.915 ; 
                RECT 0.185 0.185 0.475 46.915 ; 
                RECT 156.845 0.185 157.135 46.915 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.205 0.205 157.115 0.455 ; 
            RECT 0.205 46.645 157.115 46.895 ; 
            RECT 0.205 0.205 0.455 46.895 ; 
            RECT 156.865 0.205 157.115 46.895 ; 
            RECT 0.205 23.425 157.115 23.675 ; 
            RECT 3.425 1.755 3.595 11.615 ; 
            RECT 7.715 1.755 7.885 11.615 ; 
            RECT 8.275 1.755 8.445 11.615 ; 
            RECT 12.565 1.755 12.735 11.615 ; 
            RECT 16.855 1.755 17.025 11.615 ; 
            RECT 17.415 1.755 17.585 11.615 ; 
            RECT 21.705 1.755 21.875 11.615 ; 
            RECT 25.995 1.755 26.165 11.615 ; 
            RECT 26.555 1.755 26.725 11.615 ; 
            RECT 30.845 1.755 31.015 11.615 ; 
            RECT 35.135 1.755 35.305 11.615 ; 
            RECT 35.695 1.755 35.865 11.615 ; 
            RECT 39.985 1.755 40.155 11.615 ; 
            RECT 44.275 1.755 44.445 11.615 ; 
            RECT 44.835 1.755 45.005 11.615 ; 
            RECT 49.125 1.755 49.295 11.615 ; 
            RECT 53.415 1.755 53.585 11.615 ; 
            RECT 53.975 1.755 54.145 11.615 ; 
            RECT 58.265 1.755 58.435 11.615 ; 
            RECT 58.825 1.755 58.995 11.615 ; 
            RECT 63.115 1.755 63.285 11.615 ; 
            RECT 67.405 1.755 67.575 11.615 ; 
            RECT 67.965 1.755 68.135 11.615 ; 
            RECT 72.255 1.755 72.425 11.615 ; 
            RECT 72.815 1.755 72.985 11.615 ; 
            RECT 77.105 1.755 77.275 11.615 ; 
            RECT 81.395 1.755 81.565 11.615 ; 
            RECT 81.955 1.755 82.125 11.615 ; 
            RECT 86.245 1.755 86.415 11.615 ; 
            RECT 90.535 1.755 90.705 11.615 ; 
            RECT 91.095 1.755 91.265 11.615 ; 
            RECT 95.385 1.755 95.555 11.615 ; 
            RECT 99.675 1.755 99.845 11.615 ; 
            RECT 100.235 1.755 100.405 11.615 ; 
            RECT 104.525 1.755 104.695 11.615 ; 
            RECT 108.815 1.755 108.985 11.615 ; 
            RECT 109.375 1.755 109.545 11.615 ; 
            RECT 113.665 1.755 113.835 11.615 ; 
            RECT 117.955 1.755 118.125 11.615 ; 
            RECT 118.515 1.755 118.685 11.615 ; 
            RECT 122.805 1.755 122.975 11.615 ; 
            RECT 130.265 1.755 130.435 11.615 ; 
            RECT 134.555 1.755 134.725 11.615 ; 
            RECT 138.845 1.755 139.015 11.615 ; 
            RECT 143.135 1.755 143.305 11.615 ; 
            RECT 147.425 1.755 147.595 11.615 ; 
            RECT 4.925 15.465 5.095 20.225 ; 
            RECT 6.215 15.465 6.385 20.225 ; 
            RECT 11.275 15.465 11.445 20.225 ; 
            RECT 12.565 15.465 12.735 20.225 ; 
            RECT 13.855 15.465 14.025 20.225 ; 
            RECT 20.415 15.465 20.585 20.225 ; 
            RECT 21.705 15.465 21.875 20.225 ; 
            RECT 22.995 15.465 23.165 20.225 ; 
            RECT 29.555 15.465 29.725 20.225 ; 
            RECT 30.845 15.465 31.015 20.225 ; 
            RECT 32.135 15.465 32.305 20.225 ; 
            RECT 38.695 15.465 38.865 20.225 ; 
            RECT 39.985 15.465 40.155 20.225 ; 
            RECT 41.275 15.465 41.445 20.225 ; 
            RECT 47.835 15.465 48.005 20.225 ; 
            RECT 49.125 15.465 49.295 20.225 ; 
            RECT 50.415 15.465 50.585 20.225 ; 
            RECT 56.975 15.465 57.145 20.225 ; 
            RECT 58.265 15.465 58.435 20.225 ; 
            RECT 61.825 15.465 61.995 20.225 ; 
            RECT 63.115 15.465 63.285 20.225 ; 
            RECT 64.405 15.465 64.575 20.225 ; 
            RECT 70.965 15.465 71.135 20.225 ; 
            RECT 72.255 15.465 72.425 20.225 ; 
            RECT 75.815 15.465 75.985 20.225 ; 
            RECT 77.105 15.465 77.275 20.225 ; 
            RECT 78.395 15.465 78.565 20.225 ; 
            RECT 84.955 15.465 85.125 20.225 ; 
            RECT 86.245 15.465 86.415 20.225 ; 
            RECT 87.535 15.465 87.705 20.225 ; 
            RECT 94.095 15.465 94.265 20.225 ; 
            RECT 95.385 15.465 95.555 20.225 ; 
            RECT 96.675 15.465 96.845 20.225 ; 
            RECT 103.235 15.465 103.405 20.225 ; 
            RECT 104.525 15.465 104.695 20.225 ; 
            RECT 105.815 15.465 105.985 20.225 ; 
            RECT 112.375 15.465 112.545 20.225 ; 
            RECT 113.665 15.465 113.835 20.225 ; 
            RECT 114.955 15.465 115.125 20.225 ; 
            RECT 120.015 15.465 120.185 20.225 ; 
            RECT 121.305 15.465 121.475 20.225 ; 
            RECT 123.365 15.465 123.535 20.225 ; 
            RECT 124.655 15.465 124.825 20.225 ; 
            RECT 125.945 15.465 126.115 20.225 ; 
            RECT 127.235 15.465 127.405 20.225 ; 
            RECT 128.525 15.465 128.695 20.225 ; 
            RECT 129.815 15.465 129.985 20.225 ; 
            RECT 131.105 15.465 131.275 20.225 ; 
            RECT 132.395 15.465 132.565 20.225 ; 
            RECT 133.685 15.465 133.855 20.225 ; 
            RECT 134.975 15.465 135.145 20.225 ; 
            RECT 136.265 15.465 136.435 20.225 ; 
            RECT 137.555 15.465 137.725 20.225 ; 
            RECT 138.845 15.465 139.015 20.225 ; 
            RECT 140.135 15.465 140.305 20.225 ; 
            RECT 141.425 15.465 141.595 20.225 ; 
            RECT 142.715 15.465 142.885 20.225 ; 
            RECT 144.005 15.465 144.175 20.225 ; 
            RECT 145.295 15.465 145.465 20.225 ; 
            RECT 146.585 15.465 146.755 20.225 ; 
            RECT 147.875 15.465 148.045 20.225 ; 
            RECT 149.165 15.465 149.335 20.225 ; 
            RECT 150.455 15.465 150.625 20.225 ; 
            RECT 151.745 15.465 151.915 20.225 ; 
            RECT 153.035 15.465 153.205 20.225 ; 
            RECT 154.325 15.465 154.495 20.225 ; 
            RECT 8.505 12.115 117.895 12.285 ; 
            RECT 130.495 12.115 147.365 12.285 ; 
            RECT 11.505 14.745 154.265 14.915 ; 
            RECT 3.425 1.05 3.595 11.615 ; 
            RECT 122.805 1.05 122.975 11.615 ; 
            RECT 4.925 15.465 5.095 20.98 ; 
            RECT 121.305 15.465 121.475 20.98 ; 
            RECT 2.88 12.115 117.895 12.285 ; 
            RECT 2.88 12.115 3.05 12.285 ; 
            RECT 130.495 12.115 155.04 12.285 ; 
            RECT 154.87 12.115 155.04 12.285 ; 
            RECT 11.505 14.745 155.04 14.915 ; 
            RECT 154.87 14.745 155.04 14.915 ; 
            RECT 3.425 24.975 3.595 34.835 ; 
            RECT 7.715 24.975 7.885 34.835 ; 
            RECT 8.275 24.975 8.445 34.835 ; 
            RECT 12.565 24.975 12.735 34.835 ; 
            RECT 16.855 24.975 17.025 34.835 ; 
            RECT 17.415 24.975 17.585 34.835 ; 
            RECT 21.705 24.975 21.875 34.835 ; 
            RECT 25.995 24.975 26.165 34.835 ; 
            RECT 26.555 24.975 26.725 34.835 ; 
            RECT 30.845 24.975 31.015 34.835 ; 
            RECT 35.135 24.975 35.305 34.835 ; 
            RECT 35.695 24.975 35.865 34.835 ; 
            RECT 39.985 24.975 40.155 34.835 ; 
            RECT 44.275 24.975 44.445 34.835 ; 
            RECT 44.835 24.975 45.005 34.835 ; 
            RECT 49.125 24.975 49.295 34.835 ; 
            RECT 53.415 24.975 53.585 34.835 ; 
            RECT 53.975 24.975 54.145 34.835 ; 
            RECT 58.265 24.975 58.435 34.835 ; 
            RECT 58.825 24.975 58.995 34.835 ; 
            RECT 63.115 24.975 63.285 34.835 ; 
            RECT 67.405 24.975 67.575 34.835 ; 
            RECT 67.965 24.975 68.135 34.835 ; 
            RECT 72.255 24.975 72.425 34.835 ; 
            RECT 72.815 24.975 72.985 34.835 ; 
            RECT 77.105 24.975 77.275 34.835 ; 
            RECT 81.395 24.975 81.565 34.835 ; 
            RECT 81.955 24.975 82.125 34.835 ; 
            RECT 86.245 24.975 86.415 34.835 ; 
            RECT 90.535 24.975 90.705 34.835 ; 
            RECT 91.095 24.975 91.265 34.835 ; 
            RECT 95.385 24.975 95.555 34.835 ; 
            RECT 99.675 24.975 99.845 34.835 ; 
            RECT 100.235 24.975 100.405 34.835 ; 
            RECT 104.525 24.975 104.695 34.835 ; 
            RECT 108.815 24.975 108.985 34.835 ; 
            RECT 109.375 24.975 109.545 34.835 ; 
            RECT 113.665 24.975 113.835 34.835 ; 
            RECT 117.955 24.975 118.125 34.835 ; 
            RECT 118.515 24.975 118.685 34.835 ; 
            RECT 122.805 24.975 122.975 34.835 ; 
            RECT 4.925 38.685 5.095 43.445 ; 
            RECT 6.215 38.685 6.385 43.445 ; 
            RECT 11.275 38.685 11.445 43.445 ; 
            RECT 12.565 38.685 12.735 43.445 ; 
            RECT 13.855 38.685 14.025 43.445 ; 
            RECT 20.415 38.685 20.585 43.445 ; 
            RECT 21.705 38.685 21.875 43.445 ; 
            RECT 22.995 38.685 23.165 43.445 ; 
            RECT 29.555 38.685 29.725 43.445 ; 
            RECT 30.845 38.685 31.015 43.445 ; 
            RECT 32.135 38.685 32.305 43.445 ; 
            RECT 38.695 38.685 38.865 43.445 ; 
            RECT 39.985 38.685 40.155 43.445 ; 
            RECT 41.275 38.685 41.445 43.445 ; 
            RECT 47.835 38.685 48.005 43.445 ; 
            RECT 49.125 38.685 49.295 43.445 ; 
            RECT 50.415 38.685 50.585 43.445 ; 
            RECT 56.975 38.685 57.145 43.445 ; 
            RECT 58.265 38.685 58.435 43.445 ; 
            RECT 61.825 38.685 61.995 43.445 ; 
            RECT 63.115 38.685 63.285 43.445 ; 
            RECT 64.405 38.685 64.575 43.445 ; 
            RECT 70.965 38.685 71.135 43.445 ; 
            RECT 72.255 38.685 72.425 43.445 ; 
            RECT 75.815 38.685 75.985 43.445 ; 
            RECT 77.105 38.685 77.275 43.445 ; 
            RECT 78.395 38.685 78.565 43.445 ; 
            RECT 84.955 38.685 85.125 43.445 ; 
            RECT 86.245 38.685 86.415 43.445 ; 
            RECT 87.535 38.685 87.705 43.445 ; 
            RECT 94.095 38.685 94.265 43.445 ; 
            RECT 95.385 38.685 95.555 43.445 ; 
            RECT 96.675 38.685 96.845 43.445 ; 
            RECT 103.235 38.685 103.405 43.445 ; 
            RECT 104.525 38.685 104.695 43.445 ; 
            RECT 105.815 38.685 105.985 43.445 ; 
            RECT 112.375 38.685 112.545 43.445 ; 
            RECT 113.665 38.685 113.835 43.445 ; 
            RECT 114.955 38.685 115.125 43.445 ; 
            RECT 120.015 38.685 120.185 43.445 ; 
            RECT 121.305 38.685 121.475 43.445 ; 
            RECT 8.505 35.335 117.895 35.505 ; 
            RECT 11.505 37.965 114.895 38.135 ; 
            RECT 3.425 24.27 3.595 34.835 ; 
            RECT 122.805 24.27 122.975 34.835 ; 
            RECT 4.925 38.685 5.095 44.2 ; 
            RECT 121.305 38.685 121.475 44.2 ; 
            RECT 2.88 35.335 117.895 35.505 ; 
            RECT 2.88 35.335 3.05 35.505 ; 
            RECT 11.505 37.965 155.04 38.135 ; 
            RECT 154.87 37.965 155.04 38.135 ; 
        LAYER met1 ;
            RECT 3.295 23.405 154.625 23.695 ; 
            RECT 2.85 12.055 3.08 12.345 ; 
            RECT 154.84 12.055 155.07 12.345 ; 
            RECT 154.84 14.685 155.07 14.975 ; 
            RECT 3.38 0.185 3.64 11.51 ; 
            RECT 7.67 0.185 7.93 11.51 ; 
            RECT 8.23 0.185 8.49 11.51 ; 
            RECT 12.52 1.86 12.78 20.15 ; 
            RECT 12.52 13.355 12.78 13.675 ; 
            RECT 16.81 0.185 17.07 11.51 ; 
            RECT 17.37 0.185 17.63 11.51 ; 
            RECT 21.66 1.86 21.92 20.15 ; 
            RECT 21.66 13.955 21.92 14.275 ; 
            RECT 25.95 0.185 26.21 11.51 ; 
            RECT 26.51 0.185 26.77 11.51 ; 
            RECT 30.8 1.86 31.06 20.15 ; 
            RECT 30.8 12.755 31.06 13.075 ; 
            RECT 35.09 0.185 35.35 11.51 ; 
            RECT 35.65 0.185 35.91 11.51 ; 
            RECT 39.94 1.86 40.2 20.15 ; 
            RECT 39.94 13.355 40.2 13.675 ; 
            RECT 44.23 0.185 44.49 11.51 ; 
            RECT 44.79 0.185 45.05 11.51 ; 
            RECT 49.08 1.86 49.34 20.15 ; 
            RECT 49.08 13.955 49.34 14.275 ; 
            RECT 53.37 0.185 53.63 11.51 ; 
            RECT 53.93 0.185 54.19 11.51 ; 
            RECT 58.22 1.86 58.48 20.15 ; 
            RECT 58.22 13.355 58.48 13.675 ; 
            RECT 58.78 0.185 59.04 11.51 ; 
            RECT 63.07 1.86 63.33 20.15 ; 
            RECT 63.07 13.955 63.33 14.275 ; 
            RECT 67.36 0.185 67.62 11.51 ; 
            RECT 67.92 0.185 68.18 11.51 ; 
            RECT 72.21 1.86 72.47 20.15 ; 
            RECT 72.21 13.355 72.47 13.675 ; 
            RECT 72.77 0.185 73.03 11.51 ; 
            RECT 77.06 1.86 77.32 20.15 ; 
            RECT 77.06 13.955 77.32 14.275 ; 
            RECT 81.35 0.185 81.61 11.51 ; 
            RECT 81.91 0.185 82.17 11.51 ; 
            RECT 86.2 1.86 86.46 20.15 ; 
            RECT 86.2 13.355 86.46 13.675 ; 
            RECT 90.49 0.185 90.75 11.51 ; 
            RECT 91.05 0.185 91.31 11.51 ; 
            RECT 95.34 1.86 95.6 20.15 ; 
            RECT 95.34 12.755 95.6 13.075 ; 
            RECT 99.63 0.185 99.89 11.51 ; 
            RECT 100.19 0.185 100.45 11.51 ; 
            RECT 104.48 1.86 104.74 20.15 ; 
            RECT 104.48 13.955 104.74 14.275 ; 
            RECT 108.77 0.185 109.03 11.51 ; 
            RECT 109.33 0.185 109.59 11.51 ; 
            RECT 113.62 1.86 113.88 20.15 ; 
            RECT 113.62 13.355 113.88 13.675 ; 
            RECT 117.91 0.185 118.17 11.51 ; 
            RECT 118.47 0.185 118.73 11.51 ; 
            RECT 122.76 0.185 123.02 11.51 ; 
            RECT 130.22 0.185 130.48 11.51 ; 
            RECT 134.51 1.86 134.77 13.075 ; 
            RECT 134.51 12.755 134.77 13.075 ; 
            RECT 138.8 0.185 139.06 11.51 ; 
            RECT 143.09 1.86 143.35 13.075 ; 
            RECT 143.09 12.755 143.35 13.075 ; 
            RECT 147.38 0.185 147.64 11.51 ; 
            RECT 4.88 15.54 5.14 23.695 ; 
            RECT 6.17 15.54 6.43 23.695 ; 
            RECT 11.23 15.54 11.49 21.655 ; 
            RECT 11.23 21.335 11.49 21.655 ; 
            RECT 13.81 15.54 14.07 21.655 ; 
            RECT 13.81 21.335 14.07 21.655 ; 
            RECT 20.37 15.54 20.63 22.255 ; 
            RECT 20.37 21.935 20.63 22.255 ; 
            RECT 22.95 15.54 23.21 22.255 ; 
            RECT 22.95 21.935 23.21 22.255 ; 
            RECT 29.51 15.54 29.77 21.055 ; 
            RECT 29.51 20.735 29.77 21.055 ; 
            RECT 32.09 15.54 32.35 21.055 ; 
            RECT 32.09 20.735 32.35 21.055 ; 
            RECT 38.65 15.54 38.91 21.655 ; 
            RECT 38.65 21.335 38.91 21.655 ; 
            RECT 41.23 15.54 41.49 21.655 ; 
            RECT 41.23 21.335 41.49 21.655 ; 
            RECT 47.79 15.54 48.05 22.255 ; 
            RECT 47.79 21.935 48.05 22.255 ; 
            RECT 50.37 15.54 50.63 22.255 ; 
            RECT 50.37 21.935 50.63 22.255 ; 
            RECT 56.93 15.54 57.19 21.655 ; 
            RECT 56.93 21.335 57.19 21.655 ; 
            RECT 61.78 15.54 62.04 22.255 ; 
            RECT 61.78 21.935 62.04 22.255 ; 
            RECT 64.36 15.54 64.62 22.255 ; 
            RECT 64.36 21.935 64.62 22.255 ; 
            RECT 70.92 15.54 71.18 21.655 ; 
            RECT 70.92 21.335 71.18 21.655 ; 
            RECT 75.77 15.54 76.03 22.255 ; 
            RECT 75.77 21.935 76.03 22.255 ; 
            RECT 78.35 15.54 78.61 22.255 ; 
            RECT 78.35 21.935 78.61 22.255 ; 
            RECT 84.91 15.54 85.17 21.655 ; 
            RECT 84.91 21.335 85.17 21.655 ; 
            RECT 87.49 15.54 87.75 21.655 ; 
            RECT 87.49 21.335 87.75 21.655 ; 
            RECT 94.05 15.54 94.31 21.055 ; 
            RECT 94.05 20.735 94.31 21.055 ; 
            RECT 96.63 15.54 96.89 21.055 ; 
            RECT 96.63 20.735 96.89 21.055 ; 
            RECT 103.19 15.54 103.45 22.255 ; 
            RECT 103.19 21.935 103.45 22.255 ; 
            RECT 105.77 15.54 106.03 22.255 ; 
            RECT 105.77 21.935 106.03 22.255 ; 
            RECT 112.33 15.54 112.59 21.655 ; 
            RECT 112.33 21.335 112.59 21.655 ; 
            RECT 114.91 15.54 115.17 21.655 ; 
            RECT 114.91 21.335 115.17 21.655 ; 
            RECT 119.97 15.54 120.23 23.695 ; 
            RECT 121.26 15.54 121.52 23.695 ; 
            RECT 123.32 15.54 123.58 22.855 ; 
            RECT 123.32 22.535 123.58 22.855 ; 
            RECT 124.61 13.955 124.87 20.15 ; 
            RECT 124.61 13.955 124.87 14.275 ; 
            RECT 125.9 15.54 126.16 22.855 ; 
            RECT 125.9 22.535 126.16 22.855 ; 
            RECT 127.19 13.955 127.45 20.15 ; 
            RECT 127.19 13.955 127.45 14.275 ; 
            RECT 128.48 15.54 128.74 22.855 ; 
            RECT 128.48 22.535 128.74 22.855 ; 
            RECT 129.77 13.955 130.03 20.15 ; 
            RECT 129.77 13.955 130.03 14.275 ; 
            RECT 131.06 15.54 131.32 22.855 ; 
            RECT 131.06 22.535 131.32 22.855 ; 
            RECT 132.35 13.955 132.61 20.15 ; 
            RECT 132.35 13.955 132.61 14.275 ; 
            RECT 133.64 15.54 133.9 22.855 ; 
            RECT 133.64 22.535 133.9 22.855 ; 
            RECT 134.93 13.955 135.19 20.15 ; 
            RECT 134.93 13.955 135.19 14.275 ; 
            RECT 136.22 15.54 136.48 22.855 ; 
            RECT 136.22 22.535 136.48 22.855 ; 
            RECT 137.51 13.955 137.77 20.15 ; 
            RECT 137.51 13.955 137.77 14.275 ; 
            RECT 138.8 15.54 139.06 22.855 ; 
            RECT 138.8 22.535 139.06 22.855 ; 
            RECT 140.09 13.955 140.35 20.15 ; 
            RECT 140.09 13.955 140.35 14.275 ; 
            RECT 141.38 15.54 141.64 22.855 ; 
            RECT 141.38 22.535 141.64 22.855 ; 
            RECT 142.67 13.955 142.93 20.15 ; 
            RECT 142.67 13.955 142.93 14.275 ; 
            RECT 143.96 15.54 144.22 22.855 ; 
            RECT 143.96 22.535 144.22 22.855 ; 
            RECT 145.25 13.955 145.51 20.15 ; 
            RECT 145.25 13.955 145.51 14.275 ; 
            RECT 146.54 15.54 146.8 22.855 ; 
            RECT 146.54 22.535 146.8 22.855 ; 
            RECT 147.83 13.955 148.09 20.15 ; 
            RECT 147.83 13.955 148.09 14.275 ; 
            RECT 149.12 15.54 149.38 22.855 ; 
            RECT 149.12 22.535 149.38 22.855 ; 
            RECT 150.41 13.955 150.67 20.15 ; 
            RECT 150.41 13.955 150.67 14.275 ; 
            RECT 151.7 15.54 151.96 22.855 ; 
            RECT 151.7 22.535 151.96 22.855 ; 
            RECT 152.99 13.955 153.25 20.15 ; 
            RECT 152.99 13.955 153.25 14.275 ; 
            RECT 154.28 15.54 154.54 22.855 ; 
            RECT 154.28 22.535 154.54 22.855 ; 
            RECT 2.235 12.755 2.495 13.075 ; 
            RECT 1.635 13.355 1.895 13.675 ; 
            RECT 1.035 13.955 1.295 14.275 ; 
            RECT 2.835 20.735 3.095 21.055 ; 
            RECT 155.425 21.335 155.685 21.655 ; 
            RECT 156.025 21.935 156.285 22.255 ; 
            RECT 154.825 22.535 155.085 22.855 ; 
            RECT 2.85 35.275 3.08 35.565 ; 
            RECT 154.84 37.905 155.07 38.195 ; 
            RECT 3.38 23.405 3.64 34.73 ; 
            RECT 7.67 23.405 7.93 34.73 ; 
            RECT 8.23 23.405 8.49 34.73 ; 
            RECT 12.52 25.08 12.78 43.37 ; 
            RECT 12.52 36.575 12.78 36.895 ; 
            RECT 16.81 23.405 17.07 34.73 ; 
            RECT 17.37 23.405 17.63 34.73 ; 
            RECT 21.66 25.08 21.92 43.37 ; 
            RECT 21.66 37.175 21.92 37.495 ; 
            RECT 25.95 23.405 26.21 34.73 ; 
            RECT 26.51 23.405 26.77 34.73 ; 
            RECT 30.8 25.08 31.06 43.37 ; 
            RECT 30.8 35.975 31.06 36.295 ; 
            RECT 35.09 23.405 35.35 34.73 ; 
            RECT 35.65 23.405 35.91 34.73 ; 
            RECT 39.94 25.08 40.2 43.37 ; 
            RECT 39.94 36.575 40.2 36.895 ; 
            RECT 44.23 23.405 44.49 34.73 ; 
            RECT 44.79 23.405 45.05 34.73 ; 
            RECT 49.08 25.08 49.34 43.37 ; 
            RECT 49.08 37.175 49.34 37.495 ; 
            RECT 53.37 23.405 53.63 34.73 ; 
            RECT 53.93 23.405 54.19 34.73 ; 
            RECT 58.22 25.08 58.48 43.37 ; 
            RECT 58.22 36.575 58.48 36.895 ; 
            RECT 58.78 23.405 59.04 34.73 ; 
            RECT 63.07 25.08 63.33 43.37 ; 
            RECT 63.07 37.175 63.33 37.495 ; 
            RECT 67.36 23.405 67.62 34.73 ; 
            RECT 67.92 23.405 68.18 34.73 ; 
            RECT 72.21 25.08 72.47 43.37 ; 
            RECT 72.21 36.575 72.47 36.895 ; 
            RECT 72.77 23.405 73.03 34.73 ; 
            RECT 77.06 25.08 77.32 43.37 ; 
            RECT 77.06 37.175 77.32 37.495 ; 
            RECT 81.35 23.405 81.61 34.73 ; 
            RECT 81.91 23.405 82.17 34.73 ; 
            RECT 86.2 25.08 86.46 43.37 ; 
            RECT 86.2 36.575 86.46 36.895 ; 
            RECT 90.49 23.405 90.75 34.73 ; 
            RECT 91.05 23.405 91.31 34.73 ; 
            RECT 95.34 25.08 95.6 43.37 ; 
            RECT 95.34 35.975 95.6 36.295 ; 
            RECT 99.63 23.405 99.89 34.73 ; 
            RECT 100.19 23.405 100.45 34.73 ; 
            RECT 104.48 25.08 104.74 43.37 ; 
            RECT 104.48 37.175 104.74 37.495 ; 
            RECT 108.77 23.405 109.03 34.73 ; 
            RECT 109.33 23.405 109.59 34.73 ; 
            RECT 113.62 25.08 113.88 43.37 ; 
            RECT 113.62 36.575 113.88 36.895 ; 
            RECT 117.91 23.405 118.17 34.73 ; 
            RECT 118.47 23.405 118.73 34.73 ; 
            RECT 122.76 23.405 123.02 34.73 ; 
            RECT 4.88 38.76 5.14 46.915 ; 
            RECT 6.17 38.76 6.43 46.915 ; 
            RECT 11.23 38.76 11.49 44.875 ; 
            RECT 11.23 44.555 11.49 44.875 ; 
            RECT 13.81 38.76 14.07 44.875 ; 
            RECT 13.81 44.555 14.07 44.875 ; 
            RECT 20.37 38.76 20.63 45.475 ; 
            RECT 20.37 45.155 20.63 45.475 ; 
            RECT 22.95 38.76 23.21 45.475 ; 
            RECT 22.95 45.155 23.21 45.475 ; 
            RECT 29.51 38.76 29.77 44.275 ; 
            RECT 29.51 43.955 29.77 44.275 ; 
            RECT 32.09 38.76 32.35 44.275 ; 
            RECT 32.09 43.955 32.35 44.275 ; 
            RECT 38.65 38.76 38.91 44.875 ; 
            RECT 38.65 44.555 38.91 44.875 ; 
            RECT 41.23 38.76 41.49 44.875 ; 
            RECT 41.23 44.555 41.49 44.875 ; 
            RECT 47.79 38.76 48.05 45.475 ; 
            RECT 47.79 45.155 48.05 45.475 ; 
            RECT 50.37 38.76 50.63 45.475 ; 
            RECT 50.37 45.155 50.63 45.475 ; 
            RECT 56.93 38.76 57.19 44.875 ; 
            RECT 56.93 44.555 57.19 44.875 ; 
            RECT 61.78 38.76 62.04 45.475 ; 
            RECT 61.78 45.155 62.04 45.475 ; 
            RECT 64.36 38.76 64.62 45.475 ; 
            RECT 64.36 45.155 64.62 45.475 ; 
            RECT 70.92 38.76 71.18 44.875 ; 
            RECT 70.92 44.555 71.18 44.875 ; 
            RECT 75.77 38.76 76.03 45.475 ; 
            RECT 75.77 45.155 76.03 45.475 ; 
            RECT 78.35 38.76 78.61 45.475 ; 
            RECT 78.35 45.155 78.61 45.475 ; 
            RECT 84.91 38.76 85.17 44.875 ; 
            RECT 84.91 44.555 85.17 44.875 ; 
            RECT 87.49 38.76 87.75 44.875 ; 
            RECT 87.49 44.555 87.75 44.875 ; 
            RECT 94.05 38.76 94.31 44.275 ; 
            RECT 94.05 43.955 94.31 44.275 ; 
            RECT 96.63 38.76 96.89 44.275 ; 
            RECT 96.63 43.955 96.89 44.275 ; 
            RECT 103.19 38.76 103.45 45.475 ; 
            RECT 103.19 45.155 103.45 45.475 ; 
            RECT 105.77 38.76 106.03 45.475 ; 
            RECT 105.77 45.155 106.03 45.475 ; 
            RECT 112.33 38.76 112.59 44.875 ; 
            RECT 112.33 44.555 112.59 44.875 ; 
            RECT 114.91 38.76 115.17 44.875 ; 
            RECT 114.91 44.555 115.17 44.875 ; 
            RECT 119.97 38.76 120.23 46.915 ; 
            RECT 121.26 38.76 121.52 46.915 ; 
            RECT 2.235 35.975 2.495 36.295 ; 
            RECT 1.635 36.575 1.895 36.895 ; 
            RECT 1.035 37.175 1.295 37.495 ; 
            RECT 2.835 43.955 3.095 44.275 ; 
            RECT 155.425 44.555 155.685 44.875 ; 
            RECT 156.025 45.155 156.285 45.475 ; 
            RECT 2.835 12.055 3.095 44.275 ; 
            RECT 154.825 12.055 155.085 38.21 ; 
            RECT 2.235 12.755 2.495 36.295 ; 
            RECT 1.635 13.355 1.895 36.895 ; 
            RECT 1.035 13.955 1.295 37.495 ; 
            RECT 155.425 21.335 155.685 44.875 ; 
            RECT 156.025 21.935 156.285 45.475 ; 
        LAYER met2 ;
            RECT 12.49 13.385 12.81 13.645 ; 
            RECT 21.63 13.985 21.95 14.245 ; 
            RECT 30.77 12.785 31.09 13.045 ; 
            RECT 39.91 13.385 40.23 13.645 ; 
            RECT 49.05 13.985 49.37 14.245 ; 
            RECT 58.19 13.385 58.51 13.645 ; 
            RECT 63.04 13.985 63.36 14.245 ; 
            RECT 72.18 13.385 72.5 13.645 ; 
            RECT 77.03 13.985 77.35 14.245 ; 
            RECT 86.17 13.385 86.49 13.645 ; 
            RECT 95.31 12.785 95.63 13.045 ; 
            RECT 104.45 13.985 104.77 14.245 ; 
            RECT 113.59 13.385 113.91 13.645 ; 
            RECT 134.48 12.785 134.8 13.045 ; 
            RECT 143.06 12.785 143.38 13.045 ; 
            RECT 11.2 21.365 11.52 21.625 ; 
            RECT 13.78 21.365 14.1 21.625 ; 
            RECT 20.34 21.965 20.66 22.225 ; 
            RECT 22.92 21.965 23.24 22.225 ; 
            RECT 29.48 20.765 29.8 21.025 ; 
            RECT 32.06 20.765 32.38 21.025 ; 
            RECT 38.62 21.365 38.94 21.625 ; 
            RECT 41.2 21.365 41.52 21.625 ; 
            RECT 47.76 21.965 48.08 22.225 ; 
            RECT 50.34 21.965 50.66 22.225 ; 
            RECT 56.9 21.365 57.22 21.625 ; 
            RECT 61.75 21.965 62.07 22.225 ; 
            RECT 64.33 21.965 64.65 22.225 ; 
            RECT 70.89 21.365 71.21 21.625 ; 
            RECT 75.74 21.965 76.06 22.225 ; 
            RECT 78.32 21.965 78.64 22.225 ; 
            RECT 84.88 21.365 85.2 21.625 ; 
            RECT 87.46 21.365 87.78 21.625 ; 
            RECT 94.02 20.765 94.34 21.025 ; 
            RECT 96.6 20.765 96.92 21.025 ; 
            RECT 103.16 21.965 103.48 22.225 ; 
            RECT 105.74 21.965 106.06 22.225 ; 
            RECT 112.3 21.365 112.62 21.625 ; 
            RECT 114.88 21.365 115.2 21.625 ; 
            RECT 123.29 22.565 123.61 22.825 ; 
            RECT 124.58 13.985 124.9 14.245 ; 
            RECT 125.87 22.565 126.19 22.825 ; 
            RECT 127.16 13.985 127.48 14.245 ; 
            RECT 128.45 22.565 128.77 22.825 ; 
            RECT 129.74 13.985 130.06 14.245 ; 
            RECT 131.03 22.565 131.35 22.825 ; 
            RECT 132.32 13.985 132.64 14.245 ; 
            RECT 133.61 22.565 133.93 22.825 ; 
            RECT 134.9 13.985 135.22 14.245 ; 
            RECT 136.19 22.565 136.51 22.825 ; 
            RECT 137.48 13.985 137.8 14.245 ; 
            RECT 138.77 22.565 139.09 22.825 ; 
            RECT 140.06 13.985 140.38 14.245 ; 
            RECT 141.35 22.565 141.67 22.825 ; 
            RECT 142.64 13.985 142.96 14.245 ; 
            RECT 143.93 22.565 144.25 22.825 ; 
            RECT 145.22 13.985 145.54 14.245 ; 
            RECT 146.51 22.565 146.83 22.825 ; 
            RECT 147.8 13.985 148.12 14.245 ; 
            RECT 149.09 22.565 149.41 22.825 ; 
            RECT 150.38 13.985 150.7 14.245 ; 
            RECT 151.67 22.565 151.99 22.825 ; 
            RECT 152.96 13.985 153.28 14.245 ; 
            RECT 154.25 22.565 154.57 22.825 ; 
            RECT 2.205 12.785 2.525 13.045 ; 
            RECT 1.605 13.385 1.925 13.645 ; 
            RECT 1.005 13.985 1.325 14.245 ; 
            RECT 2.805 20.765 3.125 21.025 ; 
            RECT 155.395 21.365 155.715 21.625 ; 
            RECT 155.995 21.965 156.315 22.225 ; 
            RECT 154.795 22.565 155.115 22.825 ; 
            RECT 2.205 12.765 95.63 13.065 ; 
            RECT 124.58 12.765 153.28 14.265 ; 
            RECT 12.49 36.605 12.81 36.865 ; 
            RECT 21.63 37.205 21.95 37.465 ; 
            RECT 30.77 36.005 31.09 36.265 ; 
            RECT 39.91 36.605 40.23 36.865 ; 
            RECT 49.05 37.205 49.37 37.465 ; 
            RECT 58.19 36.605 58.51 36.865 ; 
            RECT 63.04 37.205 63.36 37.465 ; 
            RECT 72.18 36.605 72.5 36.865 ; 
            RECT 77.03 37.205 77.35 37.465 ; 
            RECT 86.17 36.605 86.49 36.865 ; 
            RECT 95.31 36.005 95.63 36.265 ; 
            RECT 104.45 37.205 104.77 37.465 ; 
            RECT 113.59 36.605 113.91 36.865 ; 
            RECT 11.2 44.585 11.52 44.845 ; 
            RECT 13.78 44.585 14.1 44.845 ; 
            RECT 20.34 45.185 20.66 45.445 ; 
            RECT 22.92 45.185 23.24 45.445 ; 
            RECT 29.48 43.985 29.8 44.245 ; 
            RECT 32.06 43.985 32.38 44.245 ; 
            RECT 38.62 44.585 38.94 44.845 ; 
            RECT 41.2 44.585 41.52 44.845 ; 
            RECT 47.76 45.185 48.08 45.445 ; 
            RECT 50.34 45.185 50.66 45.445 ; 
            RECT 56.9 44.585 57.22 44.845 ; 
            RECT 61.75 45.185 62.07 45.445 ; 
            RECT 64.33 45.185 64.65 45.445 ; 
            RECT 70.89 44.585 71.21 44.845 ; 
            RECT 75.74 45.185 76.06 45.445 ; 
            RECT 78.32 45.185 78.64 45.445 ; 
            RECT 84.88 44.585 85.2 44.845 ; 
            RECT 87.46 44.585 87.78 44.845 ; 
            RECT 94.02 43.985 94.34 44.245 ; 
            RECT 96.6 43.985 96.92 44.245 ; 
            RECT 103.16 45.185 103.48 45.445 ; 
            RECT 105.74 45.185 106.06 45.445 ; 
            RECT 112.3 44.585 112.62 44.845 ; 
            RECT 114.88 44.585 115.2 44.845 ; 
            RECT 2.205 36.005 2.525 36.265 ; 
            RECT 1.605 36.605 1.925 36.865 ; 
            RECT 1.005 37.205 1.325 37.465 ; 
            RECT 2.805 43.985 3.125 44.245 ; 
            RECT 155.395 44.585 155.715 44.845 ; 
            RECT 155.995 45.185 156.315 45.445 ; 
            RECT 2.205 35.985 95.63 36.285 ; 
            RECT 1.605 36.585 113.91 36.885 ; 
            RECT 1.005 37.185 104.77 37.485 ; 
            RECT 2.805 43.965 96.92 44.265 ; 
            RECT 11.2 44.565 155.715 44.865 ; 
            RECT 20.34 45.165 156.315 45.465 ; 
    END 
END mirror_n_cascode 
END LIBRARY 

