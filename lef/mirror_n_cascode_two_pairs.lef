VERSION 5.8 ; 
MACRO mirror_n_cascode_two_pairs
    CLASS BLOCK  ;
    FOREIGN mirror_n_cascode_two_pairs 0 0 ;
    ORIGIN 0 0 ;
    SIZE 174.48 BY 47.1 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.805 20.745 114.08 21.045 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 11.2 21.345 172.875 21.645 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 20.34 21.945 173.475 22.245 ; 
        END 
    END OUT2 
    PIN MIDDLE1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.605 13.365 131.07 13.665 ; 
        END 
    END MIDDLE1 
    PIN MIDDLE2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.005 13.965 121.93 14.265 ; 
        END 
    END MIDDLE2 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 140.45 22.545 172.275 22.845 ; 
        END 
    END CG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 174.295 0.475 ; 
                RECT 0.185 46.625 174.295 46.915 ; 
                RECT 0.185 0.185 0.475 46.915 ; 
                RECT 174.005 0.185 174.295 46.915 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.205 0.205 174.275 0.455 ; 
            RECT 0.205 46.645 174.275 46.895 ; 
            RECT 0.205 0.205 0.455 46.895 ; 
            RECT 174.025 0.205 174.275 46.895 ; 
            RECT 0.205 23.425 174.275 23.675 ; 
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
            RECT 62.555 1.755 62.725 11.615 ; 
            RECT 63.115 1.755 63.285 11.615 ; 
            RECT 67.405 1.755 67.575 11.615 ; 
            RECT 71.695 1.755 71.865 11.615 ; 
            RECT 75.985 1.755 76.155 11.615 ; 
            RECT 80.275 1.755 80.445 11.615 ; 
            RECT 80.835 1.755 81.005 11.615 ; 
            RECT 85.125 1.755 85.295 11.615 ; 
            RECT 89.415 1.755 89.585 11.615 ; 
            RECT 89.975 1.755 90.145 11.615 ; 
            RECT 94.265 1.755 94.435 11.615 ; 
            RECT 98.555 1.755 98.725 11.615 ; 
            RECT 99.115 1.755 99.285 11.615 ; 
            RECT 103.405 1.755 103.575 11.615 ; 
            RECT 107.695 1.755 107.865 11.615 ; 
            RECT 108.255 1.755 108.425 11.615 ; 
            RECT 112.545 1.755 112.715 11.615 ; 
            RECT 116.835 1.755 117.005 11.615 ; 
            RECT 117.395 1.755 117.565 11.615 ; 
            RECT 121.685 1.755 121.855 11.615 ; 
            RECT 125.975 1.755 126.145 11.615 ; 
            RECT 126.535 1.755 126.705 11.615 ; 
            RECT 130.825 1.755 130.995 11.615 ; 
            RECT 135.115 1.755 135.285 11.615 ; 
            RECT 135.675 1.755 135.845 11.615 ; 
            RECT 139.965 1.755 140.135 11.615 ; 
            RECT 149.57 1.755 149.74 11.615 ; 
            RECT 153.86 1.755 154.03 11.615 ; 
            RECT 158.15 1.755 158.32 11.615 ; 
            RECT 162.44 1.755 162.61 11.615 ; 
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
            RECT 59.555 15.465 59.725 20.225 ; 
            RECT 66.115 15.465 66.285 20.225 ; 
            RECT 67.405 15.465 67.575 20.225 ; 
            RECT 68.695 15.465 68.865 20.225 ; 
            RECT 74.695 15.465 74.865 20.225 ; 
            RECT 75.985 15.465 76.155 20.225 ; 
            RECT 77.275 15.465 77.445 20.225 ; 
            RECT 83.835 15.465 84.005 20.225 ; 
            RECT 85.125 15.465 85.295 20.225 ; 
            RECT 86.415 15.465 86.585 20.225 ; 
            RECT 92.975 15.465 93.145 20.225 ; 
            RECT 94.265 15.465 94.435 20.225 ; 
            RECT 95.555 15.465 95.725 20.225 ; 
            RECT 102.115 15.465 102.285 20.225 ; 
            RECT 103.405 15.465 103.575 20.225 ; 
            RECT 104.695 15.465 104.865 20.225 ; 
            RECT 111.255 15.465 111.425 20.225 ; 
            RECT 112.545 15.465 112.715 20.225 ; 
            RECT 113.835 15.465 114.005 20.225 ; 
            RECT 120.395 15.465 120.565 20.225 ; 
            RECT 121.685 15.465 121.855 20.225 ; 
            RECT 122.975 15.465 123.145 20.225 ; 
            RECT 129.535 15.465 129.705 20.225 ; 
            RECT 130.825 15.465 130.995 20.225 ; 
            RECT 132.115 15.465 132.285 20.225 ; 
            RECT 137.175 15.465 137.345 20.225 ; 
            RECT 138.465 15.465 138.635 20.225 ; 
            RECT 140.525 15.465 140.695 20.225 ; 
            RECT 141.815 15.465 141.985 20.225 ; 
            RECT 143.105 15.465 143.275 20.225 ; 
            RECT 144.395 15.465 144.565 20.225 ; 
            RECT 145.685 15.465 145.855 20.225 ; 
            RECT 146.975 15.465 147.145 20.225 ; 
            RECT 148.265 15.465 148.435 20.225 ; 
            RECT 149.555 15.465 149.725 20.225 ; 
            RECT 150.845 15.465 151.015 20.225 ; 
            RECT 152.135 15.465 152.305 20.225 ; 
            RECT 153.425 15.465 153.595 20.225 ; 
            RECT 154.715 15.465 154.885 20.225 ; 
            RECT 156.005 15.465 156.175 20.225 ; 
            RECT 157.295 15.465 157.465 20.225 ; 
            RECT 158.585 15.465 158.755 20.225 ; 
            RECT 159.875 15.465 160.045 20.225 ; 
            RECT 161.165 15.465 161.335 20.225 ; 
            RECT 162.455 15.465 162.625 20.225 ; 
            RECT 163.745 15.465 163.915 20.225 ; 
            RECT 165.035 15.465 165.205 20.225 ; 
            RECT 166.325 15.465 166.495 20.225 ; 
            RECT 167.615 15.465 167.785 20.225 ; 
            RECT 168.905 15.465 169.075 20.225 ; 
            RECT 170.195 15.465 170.365 20.225 ; 
            RECT 171.485 15.465 171.655 20.225 ; 
            RECT 8.505 12.115 135.055 12.285 ; 
            RECT 149.8 12.115 162.38 12.285 ; 
            RECT 11.505 14.745 171.425 14.915 ; 
            RECT 3.425 1.05 3.595 11.615 ; 
            RECT 139.965 1.05 140.135 11.615 ; 
            RECT 4.925 15.465 5.095 20.98 ; 
            RECT 138.465 15.465 138.635 20.98 ; 
            RECT 2.88 12.115 135.055 12.285 ; 
            RECT 2.88 12.115 3.05 12.285 ; 
            RECT 149.8 12.115 172.2 12.285 ; 
            RECT 172.03 12.115 172.2 12.285 ; 
            RECT 11.505 14.745 172.2 14.915 ; 
            RECT 172.03 14.745 172.2 14.915 ; 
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
            RECT 62.555 24.975 62.725 34.835 ; 
            RECT 63.115 24.975 63.285 34.835 ; 
            RECT 67.405 24.975 67.575 34.835 ; 
            RECT 71.695 24.975 71.865 34.835 ; 
            RECT 75.985 24.975 76.155 34.835 ; 
            RECT 80.275 24.975 80.445 34.835 ; 
            RECT 80.835 24.975 81.005 34.835 ; 
            RECT 85.125 24.975 85.295 34.835 ; 
            RECT 89.415 24.975 89.585 34.835 ; 
            RECT 89.975 24.975 90.145 34.835 ; 
            RECT 94.265 24.975 94.435 34.835 ; 
            RECT 98.555 24.975 98.725 34.835 ; 
            RECT 99.115 24.975 99.285 34.835 ; 
            RECT 103.405 24.975 103.575 34.835 ; 
            RECT 107.695 24.975 107.865 34.835 ; 
            RECT 108.255 24.975 108.425 34.835 ; 
            RECT 112.545 24.975 112.715 34.835 ; 
            RECT 116.835 24.975 117.005 34.835 ; 
            RECT 117.395 24.975 117.565 34.835 ; 
            RECT 121.685 24.975 121.855 34.835 ; 
            RECT 125.975 24.975 126.145 34.835 ; 
            RECT 126.535 24.975 126.705 34.835 ; 
            RECT 130.825 24.975 130.995 34.835 ; 
            RECT 135.115 24.975 135.285 34.835 ; 
            RECT 135.675 24.975 135.845 34.835 ; 
            RECT 139.965 24.975 140.135 34.835 ; 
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
            RECT 59.555 38.685 59.725 43.445 ; 
            RECT 66.115 38.685 66.285 43.445 ; 
            RECT 67.405 38.685 67.575 43.445 ; 
            RECT 68.695 38.685 68.865 43.445 ; 
            RECT 74.695 38.685 74.865 43.445 ; 
            RECT 75.985 38.685 76.155 43.445 ; 
            RECT 77.275 38.685 77.445 43.445 ; 
            RECT 83.835 38.685 84.005 43.445 ; 
            RECT 85.125 38.685 85.295 43.445 ; 
            RECT 86.415 38.685 86.585 43.445 ; 
            RECT 92.975 38.685 93.145 43.445 ; 
            RECT 94.265 38.685 94.435 43.445 ; 
            RECT 95.555 38.685 95.725 43.445 ; 
            RECT 102.115 38.685 102.285 43.445 ; 
            RECT 103.405 38.685 103.575 43.445 ; 
            RECT 104.695 38.685 104.865 43.445 ; 
            RECT 111.255 38.685 111.425 43.445 ; 
            RECT 112.545 38.685 112.715 43.445 ; 
            RECT 113.835 38.685 114.005 43.445 ; 
            RECT 120.395 38.685 120.565 43.445 ; 
            RECT 121.685 38.685 121.855 43.445 ; 
            RECT 122.975 38.685 123.145 43.445 ; 
            RECT 129.535 38.685 129.705 43.445 ; 
            RECT 130.825 38.685 130.995 43.445 ; 
            RECT 132.115 38.685 132.285 43.445 ; 
            RECT 137.175 38.685 137.345 43.445 ; 
            RECT 138.465 38.685 138.635 43.445 ; 
            RECT 8.505 35.335 135.055 35.505 ; 
            RECT 11.505 37.965 132.055 38.135 ; 
            RECT 3.425 24.27 3.595 34.835 ; 
            RECT 139.965 24.27 140.135 34.835 ; 
            RECT 4.925 38.685 5.095 44.2 ; 
            RECT 138.465 38.685 138.635 44.2 ; 
            RECT 2.88 35.335 135.055 35.505 ; 
            RECT 2.88 35.335 3.05 35.505 ; 
            RECT 11.505 37.965 172.2 38.135 ; 
            RECT 172.03 37.965 172.2 38.135 ; 
        LAYER met1 ;
            RECT 3.295 23.405 171.785 23.695 ; 
            RECT 2.85 12.055 3.08 12.345 ; 
            RECT 172 12.055 172.23 12.345 ; 
            RECT 172 14.685 172.23 14.975 ; 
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
            RECT 62.51 0.185 62.77 11.51 ; 
            RECT 63.07 0.185 63.33 11.51 ; 
            RECT 67.36 1.86 67.62 20.15 ; 
            RECT 67.36 13.955 67.62 14.275 ; 
            RECT 71.65 0.185 71.91 11.51 ; 
            RECT 75.94 1.86 76.2 20.15 ; 
            RECT 75.94 13.955 76.2 14.275 ; 
            RECT 80.23 0.185 80.49 11.51 ; 
            RECT 80.79 0.185 81.05 11.51 ; 
            RECT 85.08 1.86 85.34 20.15 ; 
            RECT 85.08 13.355 85.34 13.675 ; 
            RECT 89.37 0.185 89.63 11.51 ; 
            RECT 89.93 0.185 90.19 11.51 ; 
            RECT 94.22 1.86 94.48 20.15 ; 
            RECT 94.22 13.955 94.48 14.275 ; 
            RECT 98.51 0.185 98.77 11.51 ; 
            RECT 99.07 0.185 99.33 11.51 ; 
            RECT 103.36 1.86 103.62 20.15 ; 
            RECT 103.36 13.355 103.62 13.675 ; 
            RECT 107.65 0.185 107.91 11.51 ; 
            RECT 108.21 0.185 108.47 11.51 ; 
            RECT 112.5 1.86 112.76 20.15 ; 
            RECT 112.5 12.755 112.76 13.075 ; 
            RECT 116.79 0.185 117.05 11.51 ; 
            RECT 117.35 0.185 117.61 11.51 ; 
            RECT 121.64 1.86 121.9 20.15 ; 
            RECT 121.64 13.955 121.9 14.275 ; 
            RECT 125.93 0.185 126.19 11.51 ; 
            RECT 126.49 0.185 126.75 11.51 ; 
            RECT 130.78 1.86 131.04 20.15 ; 
            RECT 130.78 13.355 131.04 13.675 ; 
            RECT 135.07 0.185 135.33 11.51 ; 
            RECT 135.63 0.185 135.89 11.51 ; 
            RECT 139.92 0.185 140.18 11.51 ; 
            RECT 149.525 0.185 149.785 11.51 ; 
            RECT 153.815 1.86 154.075 13.075 ; 
            RECT 153.815 12.755 154.075 13.075 ; 
            RECT 158.105 0.185 158.365 11.51 ; 
            RECT 162.395 1.86 162.655 13.075 ; 
            RECT 162.395 12.755 162.655 13.075 ; 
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
            RECT 59.51 15.54 59.77 21.655 ; 
            RECT 59.51 21.335 59.77 21.655 ; 
            RECT 66.07 15.54 66.33 22.255 ; 
            RECT 66.07 21.935 66.33 22.255 ; 
            RECT 68.65 15.54 68.91 22.255 ; 
            RECT 68.65 21.935 68.91 22.255 ; 
            RECT 74.65 15.54 74.91 22.255 ; 
            RECT 74.65 21.935 74.91 22.255 ; 
            RECT 77.23 15.54 77.49 22.255 ; 
            RECT 77.23 21.935 77.49 22.255 ; 
            RECT 83.79 15.54 84.05 21.655 ; 
            RECT 83.79 21.335 84.05 21.655 ; 
            RECT 86.37 15.54 86.63 21.655 ; 
            RECT 86.37 21.335 86.63 21.655 ; 
            RECT 92.93 15.54 93.19 22.255 ; 
            RECT 92.93 21.935 93.19 22.255 ; 
            RECT 95.51 15.54 95.77 22.255 ; 
            RECT 95.51 21.935 95.77 22.255 ; 
            RECT 102.07 15.54 102.33 21.655 ; 
            RECT 102.07 21.335 102.33 21.655 ; 
            RECT 104.65 15.54 104.91 21.655 ; 
            RECT 104.65 21.335 104.91 21.655 ; 
            RECT 111.21 15.54 111.47 21.055 ; 
            RECT 111.21 20.735 111.47 21.055 ; 
            RECT 113.79 15.54 114.05 21.055 ; 
            RECT 113.79 20.735 114.05 21.055 ; 
            RECT 120.35 15.54 120.61 22.255 ; 
            RECT 120.35 21.935 120.61 22.255 ; 
            RECT 122.93 15.54 123.19 22.255 ; 
            RECT 122.93 21.935 123.19 22.255 ; 
            RECT 129.49 15.54 129.75 21.655 ; 
            RECT 129.49 21.335 129.75 21.655 ; 
            RECT 132.07 15.54 132.33 21.655 ; 
            RECT 132.07 21.335 132.33 21.655 ; 
            RECT 137.13 15.54 137.39 23.695 ; 
            RECT 138.42 15.54 138.68 23.695 ; 
            RECT 140.48 15.54 140.74 22.855 ; 
            RECT 140.48 22.535 140.74 22.855 ; 
            RECT 141.77 13.955 142.03 20.15 ; 
            RECT 141.77 13.955 142.03 14.275 ; 
            RECT 143.06 15.54 143.32 22.855 ; 
            RECT 143.06 22.535 143.32 22.855 ; 
            RECT 144.35 13.955 144.61 20.15 ; 
            RECT 144.35 13.955 144.61 14.275 ; 
            RECT 145.64 15.54 145.9 22.855 ; 
            RECT 145.64 22.535 145.9 22.855 ; 
            RECT 146.93 13.955 147.19 20.15 ; 
            RECT 146.93 13.955 147.19 14.275 ; 
            RECT 148.22 15.54 148.48 22.855 ; 
            RECT 148.22 22.535 148.48 22.855 ; 
            RECT 149.51 13.955 149.77 20.15 ; 
            RECT 149.51 13.955 149.77 14.275 ; 
            RECT 150.8 15.54 151.06 22.855 ; 
            RECT 150.8 22.535 151.06 22.855 ; 
            RECT 152.09 13.955 152.35 20.15 ; 
            RECT 152.09 13.955 152.35 14.275 ; 
            RECT 153.38 15.54 153.64 22.855 ; 
            RECT 153.38 22.535 153.64 22.855 ; 
            RECT 154.67 13.955 154.93 20.15 ; 
            RECT 154.67 13.955 154.93 14.275 ; 
            RECT 155.96 15.54 156.22 22.855 ; 
            RECT 155.96 22.535 156.22 22.855 ; 
            RECT 157.25 13.955 157.51 20.15 ; 
            RECT 157.25 13.955 157.51 14.275 ; 
            RECT 158.54 15.54 158.8 22.855 ; 
            RECT 158.54 22.535 158.8 22.855 ; 
            RECT 159.83 13.955 160.09 20.15 ; 
            RECT 159.83 13.955 160.09 14.275 ; 
            RECT 161.12 15.54 161.38 22.855 ; 
            RECT 161.12 22.535 161.38 22.855 ; 
            RECT 162.41 13.955 162.67 20.15 ; 
            RECT 162.41 13.955 162.67 14.275 ; 
            RECT 163.7 15.54 163.96 22.855 ; 
            RECT 163.7 22.535 163.96 22.855 ; 
            RECT 164.99 13.955 165.25 20.15 ; 
            RECT 164.99 13.955 165.25 14.275 ; 
            RECT 166.28 15.54 166.54 22.855 ; 
            RECT 166.28 22.535 166.54 22.855 ; 
            RECT 167.57 13.955 167.83 20.15 ; 
            RECT 167.57 13.955 167.83 14.275 ; 
            RECT 168.86 15.54 169.12 22.855 ; 
            RECT 168.86 22.535 169.12 22.855 ; 
            RECT 170.15 13.955 170.41 20.15 ; 
            RECT 170.15 13.955 170.41 14.275 ; 
            RECT 171.44 15.54 171.7 22.855 ; 
            RECT 171.44 22.535 171.7 22.855 ; 
            RECT 2.235 12.755 2.495 13.075 ; 
            RECT 1.635 13.355 1.895 13.675 ; 
            RECT 1.035 13.955 1.295 14.275 ; 
            RECT 2.835 20.735 3.095 21.055 ; 
            RECT 172.585 21.335 172.845 21.655 ; 
            RECT 173.185 21.935 173.445 22.255 ; 
            RECT 171.985 22.535 172.245 22.855 ; 
            RECT 2.85 35.275 3.08 35.565 ; 
            RECT 172 37.905 172.23 38.195 ; 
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
            RECT 62.51 23.405 62.77 34.73 ; 
            RECT 63.07 23.405 63.33 34.73 ; 
            RECT 67.36 25.08 67.62 43.37 ; 
            RECT 67.36 37.175 67.62 37.495 ; 
            RECT 71.65 23.405 71.91 34.73 ; 
            RECT 75.94 25.08 76.2 43.37 ; 
            RECT 75.94 37.175 76.2 37.495 ; 
            RECT 80.23 23.405 80.49 34.73 ; 
            RECT 80.79 23.405 81.05 34.73 ; 
            RECT 85.08 25.08 85.34 43.37 ; 
            RECT 85.08 36.575 85.34 36.895 ; 
            RECT 89.37 23.405 89.63 34.73 ; 
            RECT 89.93 23.405 90.19 34.73 ; 
            RECT 94.22 25.08 94.48 43.37 ; 
            RECT 94.22 37.175 94.48 37.495 ; 
            RECT 98.51 23.405 98.77 34.73 ; 
            RECT 99.07 23.405 99.33 34.73 ; 
            RECT 103.36 25.08 103.62 43.37 ; 
            RECT 103.36 36.575 103.62 36.895 ; 
            RECT 107.65 23.405 107.91 34.73 ; 
            RECT 108.21 23.405 108.47 34.73 ; 
            RECT 112.5 25.08 112.76 43.37 ; 
            RECT 112.5 35.975 112.76 36.295 ; 
            RECT 116.79 23.405 117.05 34.73 ; 
            RECT 117.35 23.405 117.61 34.73 ; 
            RECT 121.64 25.08 121.9 43.37 ; 
            RECT 121.64 37.175 121.9 37.495 ; 
            RECT 125.93 23.405 126.19 34.73 ; 
            RECT 126.49 23.405 126.75 34.73 ; 
            RECT 130.78 25.08 131.04 43.37 ; 
            RECT 130.78 36.575 131.04 36.895 ; 
            RECT 135.07 23.405 135.33 34.73 ; 
            RECT 135.63 23.405 135.89 34.73 ; 
            RECT 139.92 23.405 140.18 34.73 ; 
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
            RECT 59.51 38.76 59.77 44.875 ; 
            RECT 59.51 44.555 59.77 44.875 ; 
            RECT 66.07 38.76 66.33 45.475 ; 
            RECT 66.07 45.155 66.33 45.475 ; 
            RECT 68.65 38.76 68.91 45.475 ; 
            RECT 68.65 45.155 68.91 45.475 ; 
            RECT 74.65 38.76 74.91 45.475 ; 
            RECT 74.65 45.155 74.91 45.475 ; 
            RECT 77.23 38.76 77.49 45.475 ; 
            RECT 77.23 45.155 77.49 45.475 ; 
            RECT 83.79 38.76 84.05 44.875 ; 
            RECT 83.79 44.555 84.05 44.875 ; 
            RECT 86.37 38.76 86.63 44.875 ; 
            RECT 86.37 44.555 86.63 44.875 ; 
            RECT 92.93 38.76 93.19 45.475 ; 
            RECT 92.93 45.155 93.19 45.475 ; 
            RECT 95.51 38.76 95.77 45.475 ; 
            RECT 95.51 45.155 95.77 45.475 ; 
            RECT 102.07 38.76 102.33 44.875 ; 
            RECT 102.07 44.555 102.33 44.875 ; 
            RECT 104.65 38.76 104.91 44.875 ; 
            RECT 104.65 44.555 104.91 44.875 ; 
            RECT 111.21 38.76 111.47 44.275 ; 
            RECT 111.21 43.955 111.47 44.275 ; 
            RECT 113.79 38.76 114.05 44.275 ; 
            RECT 113.79 43.955 114.05 44.275 ; 
            RECT 120.35 38.76 120.61 45.475 ; 
            RECT 120.35 45.155 120.61 45.475 ; 
            RECT 122.93 38.76 123.19 45.475 ; 
            RECT 122.93 45.155 123.19 45.475 ; 
            RECT 129.49 38.76 129.75 44.875 ; 
            RECT 129.49 44.555 129.75 44.875 ; 
            RECT 132.07 38.76 132.33 44.875 ; 
            RECT 132.07 44.555 132.33 44.875 ; 
            RECT 137.13 38.76 137.39 46.915 ; 
            RECT 138.42 38.76 138.68 46.915 ; 
            RECT 2.235 35.975 2.495 36.295 ; 
            RECT 1.635 36.575 1.895 36.895 ; 
            RECT 1.035 37.175 1.295 37.495 ; 
            RECT 2.835 43.955 3.095 44.275 ; 
            RECT 172.585 44.555 172.845 44.875 ; 
            RECT 173.185 45.155 173.445 45.475 ; 
            RECT 2.835 12.055 3.095 44.275 ; 
            RECT 171.985 12.055 172.245 38.21 ; 
            RECT 2.235 12.755 2.495 36.295 ; 
            RECT 1.635 13.355 1.895 36.895 ; 
            RECT 1.035 13.955 1.295 37.495 ; 
            RECT 172.585 21.335 172.845 44.875 ; 
            RECT 173.185 21.935 173.445 45.475 ; 
        LAYER met2 ;
            RECT 12.49 13.385 12.81 13.645 ; 
            RECT 21.63 13.985 21.95 14.245 ; 
            RECT 30.77 12.785 31.09 13.045 ; 
            RECT 39.91 13.385 40.23 13.645 ; 
            RECT 49.05 13.985 49.37 14.245 ; 
            RECT 58.19 13.385 58.51 13.645 ; 
            RECT 67.33 13.985 67.65 14.245 ; 
            RECT 75.91 13.985 76.23 14.245 ; 
            RECT 85.05 13.385 85.37 13.645 ; 
            RECT 94.19 13.985 94.51 14.245 ; 
            RECT 103.33 13.385 103.65 13.645 ; 
            RECT 112.47 12.785 112.79 13.045 ; 
            RECT 121.61 13.985 121.93 14.245 ; 
            RECT 130.75 13.385 131.07 13.645 ; 
            RECT 153.785 12.785 154.105 13.045 ; 
            RECT 162.365 12.785 162.685 13.045 ; 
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
            RECT 59.48 21.365 59.8 21.625 ; 
            RECT 66.04 21.965 66.36 22.225 ; 
            RECT 68.62 21.965 68.94 22.225 ; 
            RECT 74.62 21.965 74.94 22.225 ; 
            RECT 77.2 21.965 77.52 22.225 ; 
            RECT 83.76 21.365 84.08 21.625 ; 
            RECT 86.34 21.365 86.66 21.625 ; 
            RECT 92.9 21.965 93.22 22.225 ; 
            RECT 95.48 21.965 95.8 22.225 ; 
            RECT 102.04 21.365 102.36 21.625 ; 
            RECT 104.62 21.365 104.94 21.625 ; 
            RECT 111.18 20.765 111.5 21.025 ; 
            RECT 113.76 20.765 114.08 21.025 ; 
            RECT 120.32 21.965 120.64 22.225 ; 
            RECT 122.9 21.965 123.22 22.225 ; 
            RECT 129.46 21.365 129.78 21.625 ; 
            RECT 132.04 21.365 132.36 21.625 ; 
            RECT 140.45 22.565 140.77 22.825 ; 
            RECT 141.74 13.985 142.06 14.245 ; 
            RECT 143.03 22.565 143.35 22.825 ; 
            RECT 144.32 13.985 144.64 14.245 ; 
            RECT 145.61 22.565 145.93 22.825 ; 
            RECT 146.9 13.985 147.22 14.245 ; 
            RECT 148.19 22.565 148.51 22.825 ; 
            RECT 149.48 13.985 149.8 14.245 ; 
            RECT 150.77 22.565 151.09 22.825 ; 
            RECT 152.06 13.985 152.38 14.245 ; 
            RECT 153.35 22.565 153.67 22.825 ; 
            RECT 154.64 13.985 154.96 14.245 ; 
            RECT 155.93 22.565 156.25 22.825 ; 
            RECT 157.22 13.985 157.54 14.245 ; 
            RECT 158.51 22.565 158.83 22.825 ; 
            RECT 159.8 13.985 160.12 14.245 ; 
            RECT 161.09 22.565 161.41 22.825 ; 
            RECT 162.38 13.985 162.7 14.245 ; 
            RECT 163.67 22.565 163.99 22.825 ; 
            RECT 164.96 13.985 165.28 14.245 ; 
            RECT 166.25 22.565 166.57 22.825 ; 
            RECT 167.54 13.985 167.86 14.245 ; 
            RECT 168.83 22.565 169.15 22.825 ; 
            RECT 170.12 13.985 170.44 14.245 ; 
            RECT 171.41 22.565 171.73 22.825 ; 
            RECT 2.205 12.785 2.525 13.045 ; 
            RECT 1.605 13.385 1.925 13.645 ; 
            RECT 1.005 13.985 1.325 14.245 ; 
            RECT 2.805 20.765 3.125 21.025 ; 
            RECT 172.555 21.365 172.875 21.625 ; 
            RECT 173.155 21.965 173.475 22.225 ; 
            RECT 171.955 22.565 172.275 22.825 ; 
            RECT 2.205 12.765 112.79 13.065 ; 
            RECT 141.74 12.765 170.44 14.265 ; 
            RECT 12.49 36.605 12.81 36.865 ; 
            RECT 21.63 37.205 21.95 37.465 ; 
            RECT 30.77 36.005 31.09 36.265 ; 
            RECT 39.91 36.605 40.23 36.865 ; 
            RECT 49.05 37.205 49.37 37.465 ; 
            RECT 58.19 36.605 58.51 36.865 ; 
            RECT 67.33 37.205 67.65 37.465 ; 
            RECT 75.91 37.205 76.23 37.465 ; 
            RECT 85.05 36.605 85.37 36.865 ; 
            RECT 94.19 37.205 94.51 37.465 ; 
            RECT 103.33 36.605 103.65 36.865 ; 
            RECT 112.47 36.005 112.79 36.265 ; 
            RECT 121.61 37.205 121.93 37.465 ; 
            RECT 130.75 36.605 131.07 36.865 ; 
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
            RECT 59.48 44.585 59.8 44.845 ; 
            RECT 66.04 45.185 66.36 45.445 ; 
            RECT 68.62 45.185 68.94 45.445 ; 
            RECT 74.62 45.185 74.94 45.445 ; 
            RECT 77.2 45.185 77.52 45.445 ; 
            RECT 83.76 44.585 84.08 44.845 ; 
            RECT 86.34 44.585 86.66 44.845 ; 
            RECT 92.9 45.185 93.22 45.445 ; 
            RECT 95.48 45.185 95.8 45.445 ; 
            RECT 102.04 44.585 102.36 44.845 ; 
            RECT 104.62 44.585 104.94 44.845 ; 
            RECT 111.18 43.985 111.5 44.245 ; 
            RECT 113.76 43.985 114.08 44.245 ; 
            RECT 120.32 45.185 120.64 45.445 ; 
            RECT 122.9 45.185 123.22 45.445 ; 
            RECT 129.46 44.585 129.78 44.845 ; 
            RECT 132.04 44.585 132.36 44.845 ; 
            RECT 2.205 36.005 2.525 36.265 ; 
            RECT 1.605 36.605 1.925 36.865 ; 
            RECT 1.005 37.205 1.325 37.465 ; 
            RECT 2.805 43.985 3.125 44.245 ; 
            RECT 172.555 44.585 172.875 44.845 ; 
            RECT 173.155 45.185 173.475 45.445 ; 
            RECT 2.205 35.985 112.79 36.285 ; 
            RECT 1.605 36.585 131.07 36.885 ; 
            RECT 1.005 37.185 121.93 37.485 ; 
            RECT 2.805 43.965 114.08 44.265 ; 
            RECT 11.2 44.565 172.875 44.865 ; 
            RECT 20.34 45.165 173.475 45.465 ; 
    END 
END mirror_n_cascode_two_pairs 
END LIBRARY 

