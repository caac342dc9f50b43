VERSION 5.8 ; 
MACRO mirror_n_cascode
    CLASS BLOCK  ;
    FOREIGN mirror_n_cascode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 262.88 BY 23.88 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.005 20.745 203.68 21.045 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.4 21.345 221.96 21.645 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 18.54 21.945 212.82 22.245 ; 
        END 
    END OUT2 
    PIN MIDDLE1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 10.69 13.365 220.67 13.665 ; 
        END 
    END MIDDLE1 
    PIN MIDDLE2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 19.83 13.965 211.53 14.265 ; 
        END 
    END MIDDLE2 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 230.05 22.545 261.875 22.845 ; 
        END 
    END CG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 262.695 0.475 ; 
                RECT 0.185 23.405 262.695 23.695 ; 
                RECT 0.185 0.185 0.475 23.695 ; 
                RECT 262.405 0.185 262.695 23.695 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.625 1.755 1.795 11.615 ; 
            RECT 5.915 1.755 6.085 11.615 ; 
            RECT 6.475 1.755 6.645 11.615 ; 
            RECT 10.765 1.755 10.935 11.615 ; 
            RECT 15.055 1.755 15.225 11.615 ; 
            RECT 15.615 1.755 15.785 11.615 ; 
            RECT 19.905 1.755 20.075 11.615 ; 
            RECT 24.195 1.755 24.365 11.615 ; 
            RECT 24.755 1.755 24.925 11.615 ; 
            RECT 29.045 1.755 29.215 11.615 ; 
            RECT 33.335 1.755 33.505 11.615 ; 
            RECT 33.895 1.755 34.065 11.615 ; 
            RECT 38.185 1.755 38.355 11.615 ; 
            RECT 42.475 1.755 42.645 11.615 ; 
            RECT 43.035 1.755 43.205 11.615 ; 
            RECT 47.325 1.755 47.495 11.615 ; 
            RECT 51.615 1.755 51.785 11.615 ; 
            RECT 52.175 1.755 52.345 11.615 ; 
            RECT 56.465 1.755 56.635 11.615 ; 
            RECT 60.755 1.755 60.925 11.615 ; 
            RECT 61.315 1.755 61.485 11.615 ; 
            RECT 65.605 1.755 65.775 11.615 ; 
            RECT 69.895 1.755 70.065 11.615 ; 
            RECT 70.455 1.755 70.625 11.615 ; 
            RECT 74.745 1.755 74.915 11.615 ; 
            RECT 79.035 1.755 79.205 11.615 ; 
            RECT 79.595 1.755 79.765 11.615 ; 
            RECT 83.885 1.755 84.055 11.615 ; 
            RECT 88.175 1.755 88.345 11.615 ; 
            RECT 88.735 1.755 88.905 11.615 ; 
            RECT 93.025 1.755 93.195 11.615 ; 
            RECT 97.315 1.755 97.485 11.615 ; 
            RECT 97.875 1.755 98.045 11.615 ; 
            RECT 102.165 1.755 102.335 11.615 ; 
            RECT 106.455 1.755 106.625 11.615 ; 
            RECT 107.015 1.755 107.185 11.615 ; 
            RECT 111.305 1.755 111.475 11.615 ; 
            RECT 115.595 1.755 115.765 11.615 ; 
            RECT 119.885 1.755 120.055 11.615 ; 
            RECT 124.175 1.755 124.345 11.615 ; 
            RECT 124.735 1.755 124.905 11.615 ; 
            RECT 129.025 1.755 129.195 11.615 ; 
            RECT 133.315 1.755 133.485 11.615 ; 
            RECT 133.875 1.755 134.045 11.615 ; 
            RECT 138.165 1.755 138.335 11.615 ; 
            RECT 142.455 1.755 142.625 11.615 ; 
            RECT 143.015 1.755 143.185 11.615 ; 
            RECT 147.305 1.755 147.475 11.615 ; 
            RECT 151.595 1.755 151.765 11.615 ; 
            RECT 152.155 1.755 152.325 11.615 ; 
            RECT 156.445 1.755 156.615 11.615 ; 
            RECT 160.735 1.755 160.905 11.615 ; 
            RECT 161.295 1.755 161.465 11.615 ; 
            RECT 165.585 1.755 165.755 11.615 ; 
            RECT 169.875 1.755 170.045 11.615 ; 
            RECT 170.435 1.755 170.605 11.615 ; 
            RECT 174.725 1.755 174.895 11.615 ; 
            RECT 179.015 1.755 179.185 11.615 ; 
            RECT 179.575 1.755 179.745 11.615 ; 
            RECT 183.865 1.755 184.035 11.615 ; 
            RECT 188.155 1.755 188.325 11.615 ; 
            RECT 188.715 1.755 188.885 11.615 ; 
            RECT 193.005 1.755 193.175 11.615 ; 
            RECT 197.295 1.755 197.465 11.615 ; 
            RECT 197.855 1.755 198.025 11.615 ; 
            RECT 202.145 1.755 202.315 11.615 ; 
            RECT 206.435 1.755 206.605 11.615 ; 
            RECT 206.995 1.755 207.165 11.615 ; 
            RECT 211.285 1.755 211.455 11.615 ; 
            RECT 215.575 1.755 215.745 11.615 ; 
            RECT 216.135 1.755 216.305 11.615 ; 
            RECT 220.425 1.755 220.595 11.615 ; 
            RECT 224.715 1.755 224.885 11.615 ; 
            RECT 225.275 1.755 225.445 11.615 ; 
            RECT 229.565 1.755 229.735 11.615 ; 
            RECT 237.025 1.755 237.195 11.615 ; 
            RECT 241.315 1.755 241.485 11.615 ; 
            RECT 245.605 1.755 245.775 11.615 ; 
            RECT 249.895 1.755 250.065 11.615 ; 
            RECT 254.185 1.755 254.355 11.615 ; 
            RECT 3.125 15.465 3.295 20.225 ; 
            RECT 4.415 15.465 4.585 20.225 ; 
            RECT 9.475 15.465 9.645 20.225 ; 
            RECT 10.765 15.465 10.935 20.225 ; 
            RECT 12.055 15.465 12.225 20.225 ; 
            RECT 18.615 15.465 18.785 20.225 ; 
            RECT 19.905 15.465 20.075 20.225 ; 
            RECT 21.195 15.465 21.365 20.225 ; 
            RECT 27.755 15.465 27.925 20.225 ; 
            RECT 29.045 15.465 29.215 20.225 ; 
            RECT 30.335 15.465 30.505 20.225 ; 
            RECT 36.895 15.465 37.065 20.225 ; 
            RECT 38.185 15.465 38.355 20.225 ; 
            RECT 39.475 15.465 39.645 20.225 ; 
            RECT 46.035 15.465 46.205 20.225 ; 
            RECT 47.325 15.465 47.495 20.225 ; 
            RECT 48.615 15.465 48.785 20.225 ; 
            RECT 55.175 15.465 55.345 20.225 ; 
            RECT 56.465 15.465 56.635 20.225 ; 
            RECT 57.755 15.465 57.925 20.225 ; 
            RECT 64.315 15.465 64.485 20.225 ; 
            RECT 65.605 15.465 65.775 20.225 ; 
            RECT 66.895 15.465 67.065 20.225 ; 
            RECT 73.455 15.465 73.625 20.225 ; 
            RECT 74.745 15.465 74.915 20.225 ; 
            RECT 76.035 15.465 76.205 20.225 ; 
            RECT 82.595 15.465 82.765 20.225 ; 
            RECT 83.885 15.465 84.055 20.225 ; 
            RECT 85.175 15.465 85.345 20.225 ; 
            RECT 91.735 15.465 91.905 20.225 ; 
            RECT 93.025 15.465 93.195 20.225 ; 
            RECT 94.315 15.465 94.485 20.225 ; 
            RECT 100.875 15.465 101.045 20.225 ; 
            RECT 102.165 15.465 102.335 20.225 ; 
            RECT 103.455 15.465 103.625 20.225 ; 
            RECT 110.015 15.465 110.185 20.225 ; 
            RECT 111.305 15.465 111.475 20.225 ; 
            RECT 112.595 15.465 112.765 20.225 ; 
            RECT 118.595 15.465 118.765 20.225 ; 
            RECT 119.885 15.465 120.055 20.225 ; 
            RECT 121.175 15.465 121.345 20.225 ; 
            RECT 127.735 15.465 127.905 20.225 ; 
            RECT 129.025 15.465 129.195 20.225 ; 
            RECT 130.315 15.465 130.485 20.225 ; 
            RECT 136.875 15.465 137.045 20.225 ; 
            RECT 138.165 15.465 138.335 20.225 ; 
            RECT 139.455 15.465 139.625 20.225 ; 
            RECT 146.015 15.465 146.185 20.225 ; 
            RECT 147.305 15.465 147.475 20.225 ; 
            RECT 148.595 15.465 148.765 20.225 ; 
            RECT 155.155 15.465 155.325 20.225 ; 
            RECT 156.445 15.465 156.615 20.225 ; 
            RECT 157.735 15.465 157.905 20.225 ; 
            RECT 164.295 15.465 164.465 20.225 ; 
            RECT 165.585 15.465 165.755 20.225 ; 
            RECT 166.875 15.465 167.045 20.225 ; 
            RECT 173.435 15.465 173.605 20.225 ; 
            RECT 174.725 15.465 174.895 20.225 ; 
            RECT 176.015 15.465 176.185 20.225 ; 
            RECT 182.575 15.465 182.745 20.225 ; 
            RECT 183.865 15.465 184.035 20.225 ; 
            RECT 185.155 15.465 185.325 20.225 ; 
            RECT 191.715 15.465 191.885 20.225 ; 
            RECT 193.005 15.465 193.175 20.225 ; 
            RECT 194.295 15.465 194.465 20.225 ; 
            RECT 200.855 15.465 201.025 20.225 ; 
            RECT 202.145 15.465 202.315 20.225 ; 
            RECT 203.435 15.465 203.605 20.225 ; 
            RECT 209.995 15.465 210.165 20.225 ; 
            RECT 211.285 15.465 211.455 20.225 ; 
            RECT 212.575 15.465 212.745 20.225 ; 
            RECT 219.135 15.465 219.305 20.225 ; 
            RECT 220.425 15.465 220.595 20.225 ; 
            RECT 221.715 15.465 221.885 20.225 ; 
            RECT 226.775 15.465 226.945 20.225 ; 
            RECT 228.065 15.465 228.235 20.225 ; 
            RECT 230.125 15.465 230.295 20.225 ; 
            RECT 231.415 15.465 231.585 20.225 ; 
            RECT 232.705 15.465 232.875 20.225 ; 
            RECT 233.995 15.465 234.165 20.225 ; 
            RECT 235.285 15.465 235.455 20.225 ; 
            RECT 236.575 15.465 236.745 20.225 ; 
            RECT 237.865 15.465 238.035 20.225 ; 
            RECT 239.155 15.465 239.325 20.225 ; 
            RECT 240.445 15.465 240.615 20.225 ; 
            RECT 241.735 15.465 241.905 20.225 ; 
            RECT 243.025 15.465 243.195 20.225 ; 
            RECT 244.315 15.465 244.485 20.225 ; 
            RECT 245.605 15.465 245.775 20.225 ; 
            RECT 246.895 15.465 247.065 20.225 ; 
            RECT 248.185 15.465 248.355 20.225 ; 
            RECT 249.475 15.465 249.645 20.225 ; 
            RECT 250.765 15.465 250.935 20.225 ; 
            RECT 252.055 15.465 252.225 20.225 ; 
            RECT 253.345 15.465 253.515 20.225 ; 
            RECT 254.635 15.465 254.805 20.225 ; 
            RECT 255.925 15.465 256.095 20.225 ; 
            RECT 257.215 15.465 257.385 20.225 ; 
            RECT 258.505 15.465 258.675 20.225 ; 
            RECT 259.795 15.465 259.965 20.225 ; 
            RECT 261.085 15.465 261.255 20.225 ; 
            RECT 6.705 12.115 224.655 12.285 ; 
            RECT 237.255 12.115 254.125 12.285 ; 
            RECT 9.705 14.745 261.025 14.915 ; 
            RECT 1.625 1.05 1.795 11.615 ; 
            RECT 229.565 1.05 229.735 11.615 ; 
            RECT 3.125 15.465 3.295 20.98 ; 
            RECT 228.065 15.465 228.235 20.98 ; 
            RECT 1.08 12.115 224.655 12.285 ; 
            RECT 1.08 12.115 1.25 12.285 ; 
            RECT 237.255 12.115 261.8 12.285 ; 
            RECT 9.705 14.745 261.8 14.915 ; 
            RECT 261.63 12.115 261.8 12.285 ; 
            RECT 261.63 14.745 261.8 14.915 ; 
            RECT 0.205 0.205 262.675 0.455 ; 
            RECT 0.205 23.425 262.675 23.675 ; 
            RECT 0.205 0.205 0.455 23.675 ; 
            RECT 262.425 0.205 262.675 23.675 ; 
        LAYER met1 ;
            RECT 1.05 12.055 1.28 12.345 ; 
            RECT 1.035 12.055 1.295 21.055 ; 
            RECT 1.035 20.735 1.295 21.055 ; 
            RECT 261.6 12.055 261.83 12.345 ; 
            RECT 261.6 14.685 261.83 14.975 ; 
            RECT 261.585 12.055 261.845 22.855 ; 
            RECT 261.585 22.535 261.845 22.855 ; 
            RECT 1.58 0.185 1.84 11.51 ; 
            RECT 5.87 0.185 6.13 11.51 ; 
            RECT 6.43 0.185 6.69 11.51 ; 
            RECT 10.72 1.86 10.98 20.15 ; 
            RECT 10.72 13.355 10.98 13.675 ; 
            RECT 15.01 0.185 15.27 11.51 ; 
            RECT 15.57 0.185 15.83 11.51 ; 
            RECT 19.86 1.86 20.12 20.15 ; 
            RECT 19.86 13.955 20.12 14.275 ; 
            RECT 24.15 0.185 24.41 11.51 ; 
            RECT 24.71 0.185 24.97 11.51 ; 
            RECT 29 1.86 29.26 20.15 ; 
            RECT 29 12.755 29.26 13.075 ; 
            RECT 33.29 0.185 33.55 11.51 ; 
            RECT 33.85 0.185 34.11 11.51 ; 
            RECT 38.14 1.86 38.4 20.15 ; 
            RECT 38.14 13.355 38.4 13.675 ; 
            RECT 42.43 0.185 42.69 11.51 ; 
            RECT 42.99 0.185 43.25 11.51 ; 
            RECT 47.28 1.86 47.54 20.15 ; 
            RECT 47.28 13.955 47.54 14.275 ; 
            RECT 51.57 0.185 51.83 11.51 ; 
            RECT 52.13 0.185 52.39 11.51 ; 
            RECT 56.42 1.86 56.68 20.15 ; 
            RECT 56.42 13.355 56.68 13.675 ; 
            RECT 60.71 0.185 60.97 11.51 ; 
            RECT 61.27 0.185 61.53 11.51 ; 
            RECT 65.56 1.86 65.82 20.15 ; 
            RECT 65.56 13.955 65.82 14.275 ; 
            RECT 69.85 0.185 70.11 11.51 ; 
            RECT 70.41 0.185 70.67 11.51 ; 
            RECT 74.7 1.86 74.96 20.15 ; 
            RECT 74.7 12.755 74.96 13.075 ; 
            RECT 78.99 0.185 79.25 11.51 ; 
            RECT 79.55 0.185 79.81 11.51 ; 
            RECT 83.84 1.86 84.1 20.15 ; 
            RECT 83.84 13.355 84.1 13.675 ; 
            RECT 88.13 0.185 88.39 11.51 ; 
            RECT 88.69 0.185 88.95 11.51 ; 
            RECT 92.98 1.86 93.24 20.15 ; 
            RECT 92.98 13.955 93.24 14.275 ; 
            RECT 97.27 0.185 97.53 11.51 ; 
            RECT 97.83 0.185 98.09 11.51 ; 
            RECT 102.12 1.86 102.38 20.15 ; 
            RECT 102.12 13.355 102.38 13.675 ; 
            RECT 106.41 0.185 106.67 11.51 ; 
            RECT 106.97 0.185 107.23 11.51 ; 
            RECT 111.26 1.86 111.52 20.15 ; 
            RECT 111.26 13.955 111.52 14.275 ; 
            RECT 115.55 0.185 115.81 11.51 ; 
            RECT 119.84 1.86 120.1 20.15 ; 
            RECT 119.84 13.955 120.1 14.275 ; 
            RECT 124.13 0.185 124.39 11.51 ; 
            RECT 124.69 0.185 124.95 11.51 ; 
            RECT 128.98 1.86 129.24 20.15 ; 
            RECT 128.98 13.355 129.24 13.675 ; 
            RECT 133.27 0.185 133.53 11.51 ; 
            RECT 133.83 0.185 134.09 11.51 ; 
            RECT 138.12 1.86 138.38 20.15 ; 
            RECT 138.12 13.955 138.38 14.275 ; 
            RECT 142.41 0.185 142.67 11.51 ; 
            RECT 142.97 0.185 143.23 11.51 ; 
            RECT 147.26 1.86 147.52 20.15 ; 
            RECT 147.26 13.355 147.52 13.675 ; 
            RECT 151.55 0.185 151.81 11.51 ; 
            RECT 152.11 0.185 152.37 11.51 ; 
            RECT 156.4 1.86 156.66 20.15 ; 
            RECT 156.4 12.755 156.66 13.075 ; 
            RECT 160.69 0.185 160.95 11.51 ; 
            RECT 161.25 0.185 161.51 11.51 ; 
            RECT 165.54 1.86 165.8 20.15 ; 
            RECT 165.54 13.955 165.8 14.275 ; 
            RECT 169.83 0.185 170.09 11.51 ; 
            RECT 170.39 0.185 170.65 11.51 ; 
            RECT 174.68 1.86 174.94 20.15 ; 
            RECT 174.68 13.355 174.94 13.675 ; 
            RECT 178.97 0.185 179.23 11.51 ; 
            RECT 179.53 0.185 179.79 11.51 ; 
            RECT 183.82 1.86 184.08 20.15 ; 
            RECT 183.82 13.955 184.08 14.275 ; 
            RECT 188.11 0.185 188.37 11.51 ; 
            RECT 188.67 0.185 188.93 11.51 ; 
            RECT 192.96 1.86 193.22 20.15 ; 
            RECT 192.96 13.355 193.22 13.675 ; 
            RECT 197.25 0.185 197.51 11.51 ; 
            RECT 197.81 0.185 198.07 11.51 ; 
            RECT 202.1 1.86 202.36 20.15 ; 
            RECT 202.1 12.755 202.36 13.075 ; 
            RECT 206.39 0.185 206.65 11.51 ; 
            RECT 206.95 0.185 207.21 11.51 ; 
            RECT 211.24 1.86 211.5 20.15 ; 
            RECT 211.24 13.955 211.5 14.275 ; 
            RECT 215.53 0.185 215.79 11.51 ; 
            RECT 216.09 0.185 216.35 11.51 ; 
            RECT 220.38 1.86 220.64 20.15 ; 
            RECT 220.38 13.355 220.64 13.675 ; 
            RECT 224.67 0.185 224.93 11.51 ; 
            RECT 225.23 0.185 225.49 11.51 ; 
            RECT 229.52 0.185 229.78 11.51 ; 
            RECT 236.98 0.185 237.24 11.51 ; 
            RECT 241.27 1.86 241.53 13.075 ; 
            RECT 241.27 12.755 241.53 13.075 ; 
            RECT 245.56 0.185 245.82 11.51 ; 
            RECT 249.85 1.86 250.11 13.075 ; 
            RECT 249.85 12.755 250.11 13.075 ; 
            RECT 254.14 0.185 254.4 11.51 ; 
            RECT 3.08 15.54 3.34 23.695 ; 
            RECT 4.37 15.54 4.63 23.695 ; 
            RECT 9.43 15.54 9.69 21.655 ; 
            RECT 9.43 21.335 9.69 21.655 ; 
            RECT 12.01 15.54 12.27 21.655 ; 
            RECT 12.01 21.335 12.27 21.655 ; 
            RECT 18.57 15.54 18.83 22.255 ; 
            RECT 18.57 21.935 18.83 22.255 ; 
            RECT 21.15 15.54 21.41 22.255 ; 
            RECT 21.15 21.935 21.41 22.255 ; 
            RECT 27.71 15.54 27.97 21.055 ; 
            RECT 27.71 20.735 27.97 21.055 ; 
            RECT 30.29 15.54 30.55 21.055 ; 
            RECT 30.29 20.735 30.55 21.055 ; 
            RECT 36.85 15.54 37.11 21.655 ; 
            RECT 36.85 21.335 37.11 21.655 ; 
            RECT 39.43 15.54 39.69 21.655 ; 
            RECT 39.43 21.335 39.69 21.655 ; 
            RECT 45.99 15.54 46.25 22.255 ; 
            RECT 45.99 21.935 46.25 22.255 ; 
            RECT 48.57 15.54 48.83 22.255 ; 
            RECT 48.57 21.935 48.83 22.255 ; 
            RECT 55.13 15.54 55.39 21.655 ; 
            RECT 55.13 21.335 55.39 21.655 ; 
            RECT 57.71 15.54 57.97 21.655 ; 
            RECT 57.71 21.335 57.97 21.655 ; 
            RECT 64.27 15.54 64.53 22.255 ; 
            RECT 64.27 21.935 64.53 22.255 ; 
            RECT 66.85 15.54 67.11 22.255 ; 
            RECT 66.85 21.935 67.11 22.255 ; 
            RECT 73.41 15.54 73.67 21.055 ; 
            RECT 73.41 20.735 73.67 21.055 ; 
            RECT 75.99 15.54 76.25 21.055 ; 
            RECT 75.99 20.735 76.25 21.055 ; 
            RECT 82.55 15.54 82.81 21.655 ; 
            RECT 82.55 21.335 82.81 21.655 ; 
            RECT 85.13 15.54 85.39 21.655 ; 
            RECT 85.13 21.335 85.39 21.655 ; 
            RECT 91.69 15.54 91.95 22.255 ; 
            RECT 91.69 21.935 91.95 22.255 ; 
            RECT 94.27 15.54 94.53 22.255 ; 
            RECT 94.27 21.935 94.53 22.255 ; 
            RECT 100.83 15.54 101.09 21.655 ; 
            RECT 100.83 21.335 101.09 21.655 ; 
            RECT 103.41 15.54 103.67 21.655 ; 
            RECT 103.41 21.335 103.67 21.655 ; 
            RECT 109.97 15.54 110.23 22.255 ; 
            RECT 109.97 21.935 110.23 22.255 ; 
            RECT 112.55 15.54 112.81 22.255 ; 
            RECT 112.55 21.935 112.81 22.255 ; 
            RECT 118.55 15.54 118.81 22.255 ; 
            RECT 118.55 21.935 118.81 22.255 ; 
            RECT 121.13 15.54 121.39 22.255 ; 
            RECT 121.13 21.935 121.39 22.255 ; 
            RECT 127.69 15.54 127.95 21.655 ; 
            RECT 127.69 21.335 127.95 21.655 ; 
            RECT 130.27 15.54 130.53 21.655 ; 
            RECT 130.27 21.335 130.53 21.655 ; 
            RECT 136.83 15.54 137.09 22.255 ; 
            RECT 136.83 21.935 137.09 22.255 ; 
            RECT 139.41 15.54 139.67 22.255 ; 
            RECT 139.41 21.935 139.67 22.255 ; 
            RECT 145.97 15.54 146.23 21.655 ; 
            RECT 145.97 21.335 146.23 21.655 ; 
            RECT 148.55 15.54 148.81 21.655 ; 
            RECT 148.55 21.335 148.81 21.655 ; 
            RECT 155.11 15.54 155.37 21.055 ; 
            RECT 155.11 20.735 155.37 21.055 ; 
            RECT 157.69 15.54 157.95 21.055 ; 
            RECT 157.69 20.735 157.95 21.055 ; 
            RECT 164.25 15.54 164.51 22.255 ; 
            RECT 164.25 21.935 164.51 22.255 ; 
            RECT 166.83 15.54 167.09 22.255 ; 
            RECT 166.83 21.935 167.09 22.255 ; 
            RECT 173.39 15.54 173.65 21.655 ; 
            RECT 173.39 21.335 173.65 21.655 ; 
            RECT 175.97 15.54 176.23 21.655 ; 
            RECT 175.97 21.335 176.23 21.655 ; 
            RECT 182.53 15.54 182.79 22.255 ; 
            RECT 182.53 21.935 182.79 22.255 ; 
            RECT 185.11 15.54 185.37 22.255 ; 
            RECT 185.11 21.935 185.37 22.255 ; 
            RECT 191.67 15.54 191.93 21.655 ; 
            RECT 191.67 21.335 191.93 21.655 ; 
            RECT 194.25 15.54 194.51 21.655 ; 
            RECT 194.25 21.335 194.51 21.655 ; 
            RECT 200.81 15.54 201.07 21.055 ; 
            RECT 200.81 20.735 201.07 21.055 ; 
            RECT 203.39 15.54 203.65 21.055 ; 
            RECT 203.39 20.735 203.65 21.055 ; 
            RECT 209.95 15.54 210.21 22.255 ; 
            RECT 209.95 21.935 210.21 22.255 ; 
            RECT 212.53 15.54 212.79 22.255 ; 
            RECT 212.53 21.935 212.79 22.255 ; 
            RECT 219.09 15.54 219.35 21.655 ; 
            RECT 219.09 21.335 219.35 21.655 ; 
            RECT 221.67 15.54 221.93 21.655 ; 
            RECT 221.67 21.335 221.93 21.655 ; 
            RECT 226.73 15.54 226.99 23.695 ; 
            RECT 228.02 15.54 228.28 23.695 ; 
            RECT 230.08 15.54 230.34 22.855 ; 
            RECT 230.08 22.535 230.34 22.855 ; 
            RECT 231.37 13.955 231.63 20.15 ; 
            RECT 231.37 13.955 231.63 14.275 ; 
            RECT 232.66 15.54 232.92 22.855 ; 
            RECT 232.66 22.535 232.92 22.855 ; 
            RECT 233.95 13.955 234.21 20.15 ; 
            RECT 233.95 13.955 234.21 14.275 ; 
            RECT 235.24 15.54 235.5 22.855 ; 
            RECT 235.24 22.535 235.5 22.855 ; 
            RECT 236.53 13.955 236.79 20.15 ; 
            RECT 236.53 13.955 236.79 14.275 ; 
            RECT 237.82 15.54 238.08 22.855 ; 
            RECT 237.82 22.535 238.08 22.855 ; 
            RECT 239.11 13.955 239.37 20.15 ; 
            RECT 239.11 13.955 239.37 14.275 ; 
            RECT 240.4 15.54 240.66 22.855 ; 
            RECT 240.4 22.535 240.66 22.855 ; 
            RECT 241.69 13.955 241.95 20.15 ; 
            RECT 241.69 13.955 241.95 14.275 ; 
            RECT 242.98 15.54 243.24 22.855 ; 
            RECT 242.98 22.535 243.24 22.855 ; 
            RECT 244.27 13.955 244.53 20.15 ; 
            RECT 244.27 13.955 244.53 14.275 ; 
            RECT 245.56 15.54 245.82 22.855 ; 
            RECT 245.56 22.535 245.82 22.855 ; 
            RECT 246.85 13.955 247.11 20.15 ; 
            RECT 246.85 13.955 247.11 14.275 ; 
            RECT 248.14 15.54 248.4 22.855 ; 
            RECT 248.14 22.535 248.4 22.855 ; 
            RECT 249.43 13.955 249.69 20.15 ; 
            RECT 249.43 13.955 249.69 14.275 ; 
            RECT 250.72 15.54 250.98 22.855 ; 
            RECT 250.72 22.535 250.98 22.855 ; 
            RECT 252.01 13.955 252.27 20.15 ; 
            RECT 252.01 13.955 252.27 14.275 ; 
            RECT 253.3 15.54 253.56 22.855 ; 
            RECT 253.3 22.535 253.56 22.855 ; 
            RECT 254.59 13.955 254.85 20.15 ; 
            RECT 254.59 13.955 254.85 14.275 ; 
            RECT 255.88 15.54 256.14 22.855 ; 
            RECT 255.88 22.535 256.14 22.855 ; 
            RECT 257.17 13.955 257.43 20.15 ; 
            RECT 257.17 13.955 257.43 14.275 ; 
            RECT 258.46 15.54 258.72 22.855 ; 
            RECT 258.46 22.535 258.72 22.855 ; 
            RECT 259.75 13.955 260.01 20.15 ; 
            RECT 259.75 13.955 260.01 14.275 ; 
            RECT 261.04 15.54 261.3 22.855 ; 
            RECT 261.04 22.535 261.3 22.855 ; 
        LAYER met2 ;
            RECT 1.005 20.765 1.325 21.025 ; 
            RECT 261.555 22.565 261.875 22.825 ; 
            RECT 10.69 13.385 11.01 13.645 ; 
            RECT 19.83 13.985 20.15 14.245 ; 
            RECT 28.97 12.785 29.29 13.045 ; 
            RECT 38.11 13.385 38.43 13.645 ; 
            RECT 47.25 13.985 47.57 14.245 ; 
            RECT 56.39 13.385 56.71 13.645 ; 
            RECT 65.53 13.985 65.85 14.245 ; 
            RECT 74.67 12.785 74.99 13.045 ; 
            RECT 83.81 13.385 84.13 13.645 ; 
            RECT 92.95 13.985 93.27 14.245 ; 
            RECT 102.09 13.385 102.41 13.645 ; 
            RECT 111.23 13.985 111.55 14.245 ; 
            RECT 119.81 13.985 120.13 14.245 ; 
            RECT 128.95 13.385 129.27 13.645 ; 
            RECT 138.09 13.985 138.41 14.245 ; 
            RECT 147.23 13.385 147.55 13.645 ; 
            RECT 156.37 12.785 156.69 13.045 ; 
            RECT 165.51 13.985 165.83 14.245 ; 
            RECT 174.65 13.385 174.97 13.645 ; 
            RECT 183.79 13.985 184.11 14.245 ; 
            RECT 192.93 13.385 193.25 13.645 ; 
            RECT 202.07 12.785 202.39 13.045 ; 
            RECT 211.21 13.985 211.53 14.245 ; 
            RECT 220.35 13.385 220.67 13.645 ; 
            RECT 241.24 12.785 241.56 13.045 ; 
            RECT 249.82 12.785 250.14 13.045 ; 
            RECT 9.4 21.365 9.72 21.625 ; 
            RECT 11.98 21.365 12.3 21.625 ; 
            RECT 18.54 21.965 18.86 22.225 ; 
            RECT 21.12 21.965 21.44 22.225 ; 
            RECT 27.68 20.765 28 21.025 ; 
            RECT 30.26 20.765 30.58 21.025 ; 
            RECT 36.82 21.365 37.14 21.625 ; 
            RECT 39.4 21.365 39.72 21.625 ; 
            RECT 45.96 21.965 46.28 22.225 ; 
            RECT 48.54 21.965 48.86 22.225 ; 
            RECT 55.1 21.365 55.42 21.625 ; 
            RECT 57.68 21.365 58 21.625 ; 
            RECT 64.24 21.965 64.56 22.225 ; 
            RECT 66.82 21.965 67.14 22.225 ; 
            RECT 73.38 20.765 73.7 21.025 ; 
            RECT 75.96 20.765 76.28 21.025 ; 
            RECT 82.52 21.365 82.84 21.625 ; 
            RECT 85.1 21.365 85.42 21.625 ; 
            RECT 91.66 21.965 91.98 22.225 ; 
            RECT 94.24 21.965 94.56 22.225 ; 
            RECT 100.8 21.365 101.12 21.625 ; 
            RECT 103.38 21.365 103.7 21.625 ; 
            RECT 109.94 21.965 110.26 22.225 ; 
            RECT 112.52 21.965 112.84 22.225 ; 
            RECT 118.52 21.965 118.84 22.225 ; 
            RECT 121.1 21.965 121.42 22.225 ; 
            RECT 127.66 21.365 127.98 21.625 ; 
            RECT 130.24 21.365 130.56 21.625 ; 
            RECT 136.8 21.965 137.12 22.225 ; 
            RECT 139.38 21.965 139.7 22.225 ; 
            RECT 145.94 21.365 146.26 21.625 ; 
            RECT 148.52 21.365 148.84 21.625 ; 
            RECT 155.08 20.765 155.4 21.025 ; 
            RECT 157.66 20.765 157.98 21.025 ; 
            RECT 164.22 21.965 164.54 22.225 ; 
            RECT 166.8 21.965 167.12 22.225 ; 
            RECT 173.36 21.365 173.68 21.625 ; 
            RECT 175.94 21.365 176.26 21.625 ; 
            RECT 182.5 21.965 182.82 22.225 ; 
            RECT 185.08 21.965 185.4 22.225 ; 
            RECT 191.64 21.365 191.96 21.625 ; 
            RECT 194.22 21.365 194.54 21.625 ; 
            RECT 200.78 20.765 201.1 21.025 ; 
            RECT 203.36 20.765 203.68 21.025 ; 
            RECT 209.92 21.965 210.24 22.225 ; 
            RECT 212.5 21.965 212.82 22.225 ; 
            RECT 219.06 21.365 219.38 21.625 ; 
            RECT 221.64 21.365 221.96 21.625 ; 
            RECT 230.05 22.565 230.37 22.825 ; 
            RECT 231.34 13.985 231.66 14.245 ; 
            RECT 232.63 22.565 232.95 22.825 ; 
            RECT 233.92 13.985 234.24 14.245 ; 
            RECT 235.21 22.565 235.53 22.825 ; 
            RECT 236.5 13.985 236.82 14.245 ; 
            RECT 237.79 22.565 238.11 22.825 ; 
            RECT 239.08 13.985 239.4 14.245 ; 
            RECT 240.37 22.565 240.69 22.825 ; 
            RECT 241.66 13.985 241.98 14.245 ; 
            RECT 242.95 22.565 243.27 22.825 ; 
            RECT 244.24 13.985 244.56 14.245 ; 
            RECT 245.53 22.565 245.85 22.825 ; 
            RECT 246.82 13.985 247.14 14.245 ; 
            RECT 248.11 22.565 248.43 22.825 ; 
            RECT 249.4 13.985 249.72 14.245 ; 
            RECT 250.69 22.565 251.01 22.825 ; 
            RECT 251.98 13.985 252.3 14.245 ; 
            RECT 253.27 22.565 253.59 22.825 ; 
            RECT 254.56 13.985 254.88 14.245 ; 
            RECT 255.85 22.565 256.17 22.825 ; 
            RECT 257.14 13.985 257.46 14.245 ; 
            RECT 258.43 22.565 258.75 22.825 ; 
            RECT 259.72 13.985 260.04 14.245 ; 
            RECT 261.01 22.565 261.33 22.825 ; 
            RECT 28.97 12.765 202.39 13.065 ; 
            RECT 231.34 12.765 260.04 14.265 ; 
    END 
END mirror_n_cascode 
END LIBRARY 

