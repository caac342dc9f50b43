VERSION 5.8 ; 
MACRO mirror_n_cascode
    CLASS BLOCK  ;
    FOREIGN mirror_n_cascode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 299.44 BY 23.88 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.005 20.745 240.24 21.045 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.4 21.345 258.52 21.645 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 18.54 21.945 249.38 22.245 ; 
        END 
    END OUT2 
    PIN MIDDLE1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 10.69 13.365 257.23 13.665 ; 
        END 
    END MIDDLE1 
    PIN MIDDLE2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 19.83 13.965 248.09 14.265 ; 
        END 
    END MIDDLE2 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 266.61 22.545 298.435 22.845 ; 
        END 
    END CG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 299.255 0.475 ; 
                RECT 0.185 23.405 299.255 23.695 ; 
                RECT 0.185 0.185 0.475 23.695 ; 
                RECT 298.965 0.185 299.255 23.695 ; 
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
            RECT 116.155 1.755 116.325 11.615 ; 
            RECT 120.445 1.755 120.615 11.615 ; 
            RECT 124.735 1.755 124.905 11.615 ; 
            RECT 125.295 1.755 125.465 11.615 ; 
            RECT 129.585 1.755 129.755 11.615 ; 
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
            RECT 233.855 1.755 234.025 11.615 ; 
            RECT 234.415 1.755 234.585 11.615 ; 
            RECT 238.705 1.755 238.875 11.615 ; 
            RECT 242.995 1.755 243.165 11.615 ; 
            RECT 243.555 1.755 243.725 11.615 ; 
            RECT 247.845 1.755 248.015 11.615 ; 
            RECT 252.135 1.755 252.305 11.615 ; 
            RECT 252.695 1.755 252.865 11.615 ; 
            RECT 256.985 1.755 257.155 11.615 ; 
            RECT 261.275 1.755 261.445 11.615 ; 
            RECT 261.835 1.755 262.005 11.615 ; 
            RECT 266.125 1.755 266.295 11.615 ; 
            RECT 275.73 1.755 275.9 11.615 ; 
            RECT 280.02 1.755 280.19 11.615 ; 
            RECT 284.31 1.755 284.48 11.615 ; 
            RECT 288.6 1.755 288.77 11.615 ; 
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
            RECT 119.155 15.465 119.325 20.225 ; 
            RECT 120.445 15.465 120.615 20.225 ; 
            RECT 121.735 15.465 121.905 20.225 ; 
            RECT 128.295 15.465 128.465 20.225 ; 
            RECT 129.585 15.465 129.755 20.225 ; 
            RECT 130.875 15.465 131.045 20.225 ; 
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
            RECT 228.275 15.465 228.445 20.225 ; 
            RECT 229.565 15.465 229.735 20.225 ; 
            RECT 230.855 15.465 231.025 20.225 ; 
            RECT 237.415 15.465 237.585 20.225 ; 
            RECT 238.705 15.465 238.875 20.225 ; 
            RECT 239.995 15.465 240.165 20.225 ; 
            RECT 246.555 15.465 246.725 20.225 ; 
            RECT 247.845 15.465 248.015 20.225 ; 
            RECT 249.135 15.465 249.305 20.225 ; 
            RECT 255.695 15.465 255.865 20.225 ; 
            RECT 256.985 15.465 257.155 20.225 ; 
            RECT 258.275 15.465 258.445 20.225 ; 
            RECT 263.335 15.465 263.505 20.225 ; 
            RECT 264.625 15.465 264.795 20.225 ; 
            RECT 266.685 15.465 266.855 20.225 ; 
            RECT 267.975 15.465 268.145 20.225 ; 
            RECT 269.265 15.465 269.435 20.225 ; 
            RECT 270.555 15.465 270.725 20.225 ; 
            RECT 271.845 15.465 272.015 20.225 ; 
            RECT 273.135 15.465 273.305 20.225 ; 
            RECT 274.425 15.465 274.595 20.225 ; 
            RECT 275.715 15.465 275.885 20.225 ; 
            RECT 277.005 15.465 277.175 20.225 ; 
            RECT 278.295 15.465 278.465 20.225 ; 
            RECT 279.585 15.465 279.755 20.225 ; 
            RECT 280.875 15.465 281.045 20.225 ; 
            RECT 282.165 15.465 282.335 20.225 ; 
            RECT 283.455 15.465 283.625 20.225 ; 
            RECT 284.745 15.465 284.915 20.225 ; 
            RECT 286.035 15.465 286.205 20.225 ; 
            RECT 287.325 15.465 287.495 20.225 ; 
            RECT 288.615 15.465 288.785 20.225 ; 
            RECT 289.905 15.465 290.075 20.225 ; 
            RECT 291.195 15.465 291.365 20.225 ; 
            RECT 292.485 15.465 292.655 20.225 ; 
            RECT 293.775 15.465 293.945 20.225 ; 
            RECT 295.065 15.465 295.235 20.225 ; 
            RECT 296.355 15.465 296.525 20.225 ; 
            RECT 297.645 15.465 297.815 20.225 ; 
            RECT 6.705 12.115 261.215 12.285 ; 
            RECT 275.96 12.115 288.54 12.285 ; 
            RECT 9.705 14.745 297.585 14.915 ; 
            RECT 1.625 1.05 1.795 11.615 ; 
            RECT 266.125 1.05 266.295 11.615 ; 
            RECT 3.125 15.465 3.295 20.98 ; 
            RECT 264.625 15.465 264.795 20.98 ; 
            RECT 1.08 12.115 261.215 12.285 ; 
            RECT 1.08 12.115 1.25 12.285 ; 
            RECT 275.96 12.115 298.36 12.285 ; 
            RECT 9.705 14.745 298.36 14.915 ; 
            RECT 298.19 12.115 298.36 12.285 ; 
            RECT 298.19 14.745 298.36 14.915 ; 
            RECT 0.205 0.205 299.235 0.455 ; 
            RECT 0.205 23.425 299.235 23.675 ; 
            RECT 0.205 0.205 0.455 23.675 ; 
            RECT 298.985 0.205 299.235 23.675 ; 
        LAYER met1 ;
            RECT 1.05 12.055 1.28 12.345 ; 
            RECT 1.035 12.055 1.295 21.055 ; 
            RECT 1.035 20.735 1.295 21.055 ; 
            RECT 298.16 12.055 298.39 12.345 ; 
            RECT 298.16 14.685 298.39 14.975 ; 
            RECT 298.145 12.055 298.405 22.855 ; 
            RECT 298.145 22.535 298.405 22.855 ; 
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
            RECT 74.7 13.355 74.96 13.675 ; 
            RECT 78.99 0.185 79.25 11.51 ; 
            RECT 79.55 0.185 79.81 11.51 ; 
            RECT 83.84 1.86 84.1 20.15 ; 
            RECT 83.84 13.955 84.1 14.275 ; 
            RECT 88.13 0.185 88.39 11.51 ; 
            RECT 88.69 0.185 88.95 11.51 ; 
            RECT 92.98 1.86 93.24 20.15 ; 
            RECT 92.98 12.755 93.24 13.075 ; 
            RECT 97.27 0.185 97.53 11.51 ; 
            RECT 97.83 0.185 98.09 11.51 ; 
            RECT 102.12 1.86 102.38 20.15 ; 
            RECT 102.12 13.355 102.38 13.675 ; 
            RECT 106.41 0.185 106.67 11.51 ; 
            RECT 106.97 0.185 107.23 11.51 ; 
            RECT 111.26 1.86 111.52 20.15 ; 
            RECT 111.26 13.955 111.52 14.275 ; 
            RECT 115.55 0.185 115.81 11.51 ; 
            RECT 116.11 0.185 116.37 11.51 ; 
            RECT 120.4 1.86 120.66 20.15 ; 
            RECT 120.4 13.355 120.66 13.675 ; 
            RECT 124.69 0.185 124.95 11.51 ; 
            RECT 125.25 0.185 125.51 11.51 ; 
            RECT 129.54 1.86 129.8 20.15 ; 
            RECT 129.54 13.955 129.8 14.275 ; 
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
            RECT 156.4 13.955 156.66 14.275 ; 
            RECT 160.69 0.185 160.95 11.51 ; 
            RECT 161.25 0.185 161.51 11.51 ; 
            RECT 165.54 1.86 165.8 20.15 ; 
            RECT 165.54 13.355 165.8 13.675 ; 
            RECT 169.83 0.185 170.09 11.51 ; 
            RECT 170.39 0.185 170.65 11.51 ; 
            RECT 174.68 1.86 174.94 20.15 ; 
            RECT 174.68 12.755 174.94 13.075 ; 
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
            RECT 202.1 13.955 202.36 14.275 ; 
            RECT 206.39 0.185 206.65 11.51 ; 
            RECT 206.95 0.185 207.21 11.51 ; 
            RECT 211.24 1.86 211.5 20.15 ; 
            RECT 211.24 13.355 211.5 13.675 ; 
            RECT 215.53 0.185 215.79 11.51 ; 
            RECT 216.09 0.185 216.35 11.51 ; 
            RECT 220.38 1.86 220.64 20.15 ; 
            RECT 220.38 13.955 220.64 14.275 ; 
            RECT 224.67 0.185 224.93 11.51 ; 
            RECT 225.23 0.185 225.49 11.51 ; 
            RECT 229.52 1.86 229.78 20.15 ; 
            RECT 229.52 13.355 229.78 13.675 ; 
            RECT 233.81 0.185 234.07 11.51 ; 
            RECT 234.37 0.185 234.63 11.51 ; 
            RECT 238.66 1.86 238.92 20.15 ; 
            RECT 238.66 12.755 238.92 13.075 ; 
            RECT 242.95 0.185 243.21 11.51 ; 
            RECT 243.51 0.185 243.77 11.51 ; 
            RECT 247.8 1.86 248.06 20.15 ; 
            RECT 247.8 13.955 248.06 14.275 ; 
            RECT 252.09 0.185 252.35 11.51 ; 
            RECT 252.65 0.185 252.91 11.51 ; 
            RECT 256.94 1.86 257.2 20.15 ; 
            RECT 256.94 13.355 257.2 13.675 ; 
            RECT 261.23 0.185 261.49 11.51 ; 
            RECT 261.79 0.185 262.05 11.51 ; 
            RECT 266.08 0.185 266.34 11.51 ; 
            RECT 275.685 0.185 275.945 11.51 ; 
            RECT 279.975 1.86 280.235 13.075 ; 
            RECT 279.975 12.755 280.235 13.075 ; 
            RECT 284.265 0.185 284.525 11.51 ; 
            RECT 288.555 1.86 288.815 13.075 ; 
            RECT 288.555 12.755 288.815 13.075 ; 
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
            RECT 73.41 15.54 73.67 21.655 ; 
            RECT 73.41 21.335 73.67 21.655 ; 
            RECT 75.99 15.54 76.25 21.655 ; 
            RECT 75.99 21.335 76.25 21.655 ; 
            RECT 82.55 15.54 82.81 22.255 ; 
            RECT 82.55 21.935 82.81 22.255 ; 
            RECT 85.13 15.54 85.39 22.255 ; 
            RECT 85.13 21.935 85.39 22.255 ; 
            RECT 91.69 15.54 91.95 21.055 ; 
            RECT 91.69 20.735 91.95 21.055 ; 
            RECT 94.27 15.54 94.53 21.055 ; 
            RECT 94.27 20.735 94.53 21.055 ; 
            RECT 100.83 15.54 101.09 21.655 ; 
            RECT 100.83 21.335 101.09 21.655 ; 
            RECT 103.41 15.54 103.67 21.655 ; 
            RECT 103.41 21.335 103.67 21.655 ; 
            RECT 109.97 15.54 110.23 22.255 ; 
            RECT 109.97 21.935 110.23 22.255 ; 
            RECT 112.55 15.54 112.81 22.255 ; 
            RECT 112.55 21.935 112.81 22.255 ; 
            RECT 119.11 15.54 119.37 21.655 ; 
            RECT 119.11 21.335 119.37 21.655 ; 
            RECT 121.69 15.54 121.95 21.655 ; 
            RECT 121.69 21.335 121.95 21.655 ; 
            RECT 128.25 15.54 128.51 22.255 ; 
            RECT 128.25 21.935 128.51 22.255 ; 
            RECT 130.83 15.54 131.09 22.255 ; 
            RECT 130.83 21.935 131.09 22.255 ; 
            RECT 136.83 15.54 137.09 22.255 ; 
            RECT 136.83 21.935 137.09 22.255 ; 
            RECT 139.41 15.54 139.67 22.255 ; 
            RECT 139.41 21.935 139.67 22.255 ; 
            RECT 145.97 15.54 146.23 21.655 ; 
            RECT 145.97 21.335 146.23 21.655 ; 
            RECT 148.55 15.54 148.81 21.655 ; 
            RECT 148.55 21.335 148.81 21.655 ; 
            RECT 155.11 15.54 155.37 22.255 ; 
            RECT 155.11 21.935 155.37 22.255 ; 
            RECT 157.69 15.54 157.95 22.255 ; 
            RECT 157.69 21.935 157.95 22.255 ; 
            RECT 164.25 15.54 164.51 21.655 ; 
            RECT 164.25 21.335 164.51 21.655 ; 
            RECT 166.83 15.54 167.09 21.655 ; 
            RECT 166.83 21.335 167.09 21.655 ; 
            RECT 173.39 15.54 173.65 21.055 ; 
            RECT 173.39 20.735 173.65 21.055 ; 
            RECT 175.97 15.54 176.23 21.055 ; 
            RECT 175.97 20.735 176.23 21.055 ; 
            RECT 182.53 15.54 182.79 22.255 ; 
            RECT 182.53 21.935 182.79 22.255 ; 
            RECT 185.11 15.54 185.37 22.255 ; 
            RECT 185.11 21.935 185.37 22.255 ; 
            RECT 191.67 15.54 191.93 21.655 ; 
            RECT 191.67 21.335 191.93 21.655 ; 
            RECT 194.25 15.54 194.51 21.655 ; 
            RECT 194.25 21.335 194.51 21.655 ; 
            RECT 200.81 15.54 201.07 22.255 ; 
            RECT 200.81 21.935 201.07 22.255 ; 
            RECT 203.39 15.54 203.65 22.255 ; 
            RECT 203.39 21.935 203.65 22.255 ; 
            RECT 209.95 15.54 210.21 21.655 ; 
            RECT 209.95 21.335 210.21 21.655 ; 
            RECT 212.53 15.54 212.79 21.655 ; 
            RECT 212.53 21.335 212.79 21.655 ; 
            RECT 219.09 15.54 219.35 22.255 ; 
            RECT 219.09 21.935 219.35 22.255 ; 
            RECT 221.67 15.54 221.93 22.255 ; 
            RECT 221.67 21.935 221.93 22.255 ; 
            RECT 228.23 15.54 228.49 21.655 ; 
            RECT 228.23 21.335 228.49 21.655 ; 
            RECT 230.81 15.54 231.07 21.655 ; 
            RECT 230.81 21.335 231.07 21.655 ; 
            RECT 237.37 15.54 237.63 21.055 ; 
            RECT 237.37 20.735 237.63 21.055 ; 
            RECT 239.95 15.54 240.21 21.055 ; 
            RECT 239.95 20.735 240.21 21.055 ; 
            RECT 246.51 15.54 246.77 22.255 ; 
            RECT 246.51 21.935 246.77 22.255 ; 
            RECT 249.09 15.54 249.35 22.255 ; 
            RECT 249.09 21.935 249.35 22.255 ; 
            RECT 255.65 15.54 255.91 21.655 ; 
            RECT 255.65 21.335 255.91 21.655 ; 
            RECT 258.23 15.54 258.49 21.655 ; 
            RECT 258.23 21.335 258.49 21.655 ; 
            RECT 263.29 15.54 263.55 23.695 ; 
            RECT 264.58 15.54 264.84 23.695 ; 
            RECT 266.64 15.54 266.9 22.855 ; 
            RECT 266.64 22.535 266.9 22.855 ; 
            RECT 267.93 13.955 268.19 20.15 ; 
            RECT 267.93 13.955 268.19 14.275 ; 
            RECT 269.22 15.54 269.48 22.855 ; 
            RECT 269.22 22.535 269.48 22.855 ; 
            RECT 270.51 13.955 270.77 20.15 ; 
            RECT 270.51 13.955 270.77 14.275 ; 
            RECT 271.8 15.54 272.06 22.855 ; 
            RECT 271.8 22.535 272.06 22.855 ; 
            RECT 273.09 13.955 273.35 20.15 ; 
            RECT 273.09 13.955 273.35 14.275 ; 
            RECT 274.38 15.54 274.64 22.855 ; 
            RECT 274.38 22.535 274.64 22.855 ; 
            RECT 275.67 13.955 275.93 20.15 ; 
            RECT 275.67 13.955 275.93 14.275 ; 
            RECT 276.96 15.54 277.22 22.855 ; 
            RECT 276.96 22.535 277.22 22.855 ; 
            RECT 278.25 13.955 278.51 20.15 ; 
            RECT 278.25 13.955 278.51 14.275 ; 
            RECT 279.54 15.54 279.8 22.855 ; 
            RECT 279.54 22.535 279.8 22.855 ; 
            RECT 280.83 13.955 281.09 20.15 ; 
            RECT 280.83 13.955 281.09 14.275 ; 
            RECT 282.12 15.54 282.38 22.855 ; 
            RECT 282.12 22.535 282.38 22.855 ; 
            RECT 283.41 13.955 283.67 20.15 ; 
            RECT 283.41 13.955 283.67 14.275 ; 
            RECT 284.7 15.54 284.96 22.855 ; 
            RECT 284.7 22.535 284.96 22.855 ; 
            RECT 285.99 13.955 286.25 20.15 ; 
            RECT 285.99 13.955 286.25 14.275 ; 
            RECT 287.28 15.54 287.54 22.855 ; 
            RECT 287.28 22.535 287.54 22.855 ; 
            RECT 288.57 13.955 288.83 20.15 ; 
            RECT 288.57 13.955 288.83 14.275 ; 
            RECT 289.86 15.54 290.12 22.855 ; 
            RECT 289.86 22.535 290.12 22.855 ; 
            RECT 291.15 13.955 291.41 20.15 ; 
            RECT 291.15 13.955 291.41 14.275 ; 
            RECT 292.44 15.54 292.7 22.855 ; 
            RECT 292.44 22.535 292.7 22.855 ; 
            RECT 293.73 13.955 293.99 20.15 ; 
            RECT 293.73 13.955 293.99 14.275 ; 
            RECT 295.02 15.54 295.28 22.855 ; 
            RECT 295.02 22.535 295.28 22.855 ; 
            RECT 296.31 13.955 296.57 20.15 ; 
            RECT 296.31 13.955 296.57 14.275 ; 
            RECT 297.6 15.54 297.86 22.855 ; 
            RECT 297.6 22.535 297.86 22.855 ; 
        LAYER met2 ;
            RECT 1.005 20.765 1.325 21.025 ; 
            RECT 298.115 22.565 298.435 22.825 ; 
            RECT 10.69 13.385 11.01 13.645 ; 
            RECT 19.83 13.985 20.15 14.245 ; 
            RECT 28.97 12.785 29.29 13.045 ; 
            RECT 38.11 13.385 38.43 13.645 ; 
            RECT 47.25 13.985 47.57 14.245 ; 
            RECT 56.39 13.385 56.71 13.645 ; 
            RECT 65.53 13.985 65.85 14.245 ; 
            RECT 74.67 13.385 74.99 13.645 ; 
            RECT 83.81 13.985 84.13 14.245 ; 
            RECT 92.95 12.785 93.27 13.045 ; 
            RECT 102.09 13.385 102.41 13.645 ; 
            RECT 111.23 13.985 111.55 14.245 ; 
            RECT 120.37 13.385 120.69 13.645 ; 
            RECT 129.51 13.985 129.83 14.245 ; 
            RECT 138.09 13.985 138.41 14.245 ; 
            RECT 147.23 13.385 147.55 13.645 ; 
            RECT 156.37 13.985 156.69 14.245 ; 
            RECT 165.51 13.385 165.83 13.645 ; 
            RECT 174.65 12.785 174.97 13.045 ; 
            RECT 183.79 13.985 184.11 14.245 ; 
            RECT 192.93 13.385 193.25 13.645 ; 
            RECT 202.07 13.985 202.39 14.245 ; 
            RECT 211.21 13.385 211.53 13.645 ; 
            RECT 220.35 13.985 220.67 14.245 ; 
            RECT 229.49 13.385 229.81 13.645 ; 
            RECT 238.63 12.785 238.95 13.045 ; 
            RECT 247.77 13.985 248.09 14.245 ; 
            RECT 256.91 13.385 257.23 13.645 ; 
            RECT 279.945 12.785 280.265 13.045 ; 
            RECT 288.525 12.785 288.845 13.045 ; 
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
            RECT 73.38 21.365 73.7 21.625 ; 
            RECT 75.96 21.365 76.28 21.625 ; 
            RECT 82.52 21.965 82.84 22.225 ; 
            RECT 85.1 21.965 85.42 22.225 ; 
            RECT 91.66 20.765 91.98 21.025 ; 
            RECT 94.24 20.765 94.56 21.025 ; 
            RECT 100.8 21.365 101.12 21.625 ; 
            RECT 103.38 21.365 103.7 21.625 ; 
            RECT 109.94 21.965 110.26 22.225 ; 
            RECT 112.52 21.965 112.84 22.225 ; 
            RECT 119.08 21.365 119.4 21.625 ; 
            RECT 121.66 21.365 121.98 21.625 ; 
            RECT 128.22 21.965 128.54 22.225 ; 
            RECT 130.8 21.965 131.12 22.225 ; 
            RECT 136.8 21.965 137.12 22.225 ; 
            RECT 139.38 21.965 139.7 22.225 ; 
            RECT 145.94 21.365 146.26 21.625 ; 
            RECT 148.52 21.365 148.84 21.625 ; 
            RECT 155.08 21.965 155.4 22.225 ; 
            RECT 157.66 21.965 157.98 22.225 ; 
            RECT 164.22 21.365 164.54 21.625 ; 
            RECT 166.8 21.365 167.12 21.625 ; 
            RECT 173.36 20.765 173.68 21.025 ; 
            RECT 175.94 20.765 176.26 21.025 ; 
            RECT 182.5 21.965 182.82 22.225 ; 
            RECT 185.08 21.965 185.4 22.225 ; 
            RECT 191.64 21.365 191.96 21.625 ; 
            RECT 194.22 21.365 194.54 21.625 ; 
            RECT 200.78 21.965 201.1 22.225 ; 
            RECT 203.36 21.965 203.68 22.225 ; 
            RECT 209.92 21.365 210.24 21.625 ; 
            RECT 212.5 21.365 212.82 21.625 ; 
            RECT 219.06 21.965 219.38 22.225 ; 
            RECT 221.64 21.965 221.96 22.225 ; 
            RECT 228.2 21.365 228.52 21.625 ; 
            RECT 230.78 21.365 231.1 21.625 ; 
            RECT 237.34 20.765 237.66 21.025 ; 
            RECT 239.92 20.765 240.24 21.025 ; 
            RECT 246.48 21.965 246.8 22.225 ; 
            RECT 249.06 21.965 249.38 22.225 ; 
            RECT 255.62 21.365 255.94 21.625 ; 
            RECT 258.2 21.365 258.52 21.625 ; 
            RECT 266.61 22.565 266.93 22.825 ; 
            RECT 267.9 13.985 268.22 14.245 ; 
            RECT 269.19 22.565 269.51 22.825 ; 
            RECT 270.48 13.985 270.8 14.245 ; 
            RECT 271.77 22.565 272.09 22.825 ; 
            RECT 273.06 13.985 273.38 14.245 ; 
            RECT 274.35 22.565 274.67 22.825 ; 
            RECT 275.64 13.985 275.96 14.245 ; 
            RECT 276.93 22.565 277.25 22.825 ; 
            RECT 278.22 13.985 278.54 14.245 ; 
            RECT 279.51 22.565 279.83 22.825 ; 
            RECT 280.8 13.985 281.12 14.245 ; 
            RECT 282.09 22.565 282.41 22.825 ; 
            RECT 283.38 13.985 283.7 14.245 ; 
            RECT 284.67 22.565 284.99 22.825 ; 
            RECT 285.96 13.985 286.28 14.245 ; 
            RECT 287.25 22.565 287.57 22.825 ; 
            RECT 288.54 13.985 288.86 14.245 ; 
            RECT 289.83 22.565 290.15 22.825 ; 
            RECT 291.12 13.985 291.44 14.245 ; 
            RECT 292.41 22.565 292.73 22.825 ; 
            RECT 293.7 13.985 294.02 14.245 ; 
            RECT 294.99 22.565 295.31 22.825 ; 
            RECT 296.28 13.985 296.6 14.245 ; 
            RECT 297.57 22.565 297.89 22.825 ; 
            RECT 28.97 12.765 238.95 13.065 ; 
            RECT 267.9 12.765 296.6 14.265 ; 
    END 
END mirror_n_cascode 
END LIBRARY 

