VERSION 5.8 ; 
MACRO mirror_n_cascode
    CLASS BLOCK  ;
    FOREIGN mirror_n_cascode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 295.15 BY 23.88 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.005 20.745 217.67 21.045 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.4 21.345 254.23 21.645 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 18.54 21.945 245.09 22.245 ; 
        END 
    END OUT2 
    PIN MIDDLE1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 10.69 13.365 252.94 13.665 ; 
        END 
    END MIDDLE1 
    PIN MIDDLE2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 19.83 13.965 243.8 14.265 ; 
        END 
    END MIDDLE2 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 262.32 22.545 294.145 22.845 ; 
        END 
    END CG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 294.965 0.475 ; 
                RECT 0.185 23.405 294.965 23.695 ; 
                RECT 0.185 0.185 0.475 23.695 ; 
                RECT 294.675 0.185 294.965 23.695 ; 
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
            RECT 138.725 1.755 138.895 11.615 ; 
            RECT 143.015 1.755 143.185 11.615 ; 
            RECT 147.305 1.755 147.475 11.615 ; 
            RECT 147.865 1.755 148.035 11.615 ; 
            RECT 152.155 1.755 152.325 11.615 ; 
            RECT 156.445 1.755 156.615 11.615 ; 
            RECT 157.005 1.755 157.175 11.615 ; 
            RECT 161.295 1.755 161.465 11.615 ; 
            RECT 165.585 1.755 165.755 11.615 ; 
            RECT 166.145 1.755 166.315 11.615 ; 
            RECT 170.435 1.755 170.605 11.615 ; 
            RECT 174.725 1.755 174.895 11.615 ; 
            RECT 175.285 1.755 175.455 11.615 ; 
            RECT 179.575 1.755 179.745 11.615 ; 
            RECT 183.865 1.755 184.035 11.615 ; 
            RECT 184.425 1.755 184.595 11.615 ; 
            RECT 188.715 1.755 188.885 11.615 ; 
            RECT 193.005 1.755 193.175 11.615 ; 
            RECT 193.565 1.755 193.735 11.615 ; 
            RECT 197.855 1.755 198.025 11.615 ; 
            RECT 202.145 1.755 202.315 11.615 ; 
            RECT 202.705 1.755 202.875 11.615 ; 
            RECT 206.995 1.755 207.165 11.615 ; 
            RECT 211.285 1.755 211.455 11.615 ; 
            RECT 211.845 1.755 212.015 11.615 ; 
            RECT 216.135 1.755 216.305 11.615 ; 
            RECT 220.425 1.755 220.595 11.615 ; 
            RECT 220.985 1.755 221.155 11.615 ; 
            RECT 225.275 1.755 225.445 11.615 ; 
            RECT 229.565 1.755 229.735 11.615 ; 
            RECT 230.125 1.755 230.295 11.615 ; 
            RECT 234.415 1.755 234.585 11.615 ; 
            RECT 238.705 1.755 238.875 11.615 ; 
            RECT 239.265 1.755 239.435 11.615 ; 
            RECT 243.555 1.755 243.725 11.615 ; 
            RECT 247.845 1.755 248.015 11.615 ; 
            RECT 248.405 1.755 248.575 11.615 ; 
            RECT 252.695 1.755 252.865 11.615 ; 
            RECT 256.985 1.755 257.155 11.615 ; 
            RECT 257.545 1.755 257.715 11.615 ; 
            RECT 261.835 1.755 262.005 11.615 ; 
            RECT 271.44 1.755 271.61 11.615 ; 
            RECT 275.73 1.755 275.9 11.615 ; 
            RECT 280.02 1.755 280.19 11.615 ; 
            RECT 284.31 1.755 284.48 11.615 ; 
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
            RECT 141.725 15.465 141.895 20.225 ; 
            RECT 143.015 15.465 143.185 20.225 ; 
            RECT 144.305 15.465 144.475 20.225 ; 
            RECT 150.865 15.465 151.035 20.225 ; 
            RECT 152.155 15.465 152.325 20.225 ; 
            RECT 153.445 15.465 153.615 20.225 ; 
            RECT 160.005 15.465 160.175 20.225 ; 
            RECT 161.295 15.465 161.465 20.225 ; 
            RECT 162.585 15.465 162.755 20.225 ; 
            RECT 169.145 15.465 169.315 20.225 ; 
            RECT 170.435 15.465 170.605 20.225 ; 
            RECT 171.725 15.465 171.895 20.225 ; 
            RECT 178.285 15.465 178.455 20.225 ; 
            RECT 179.575 15.465 179.745 20.225 ; 
            RECT 180.865 15.465 181.035 20.225 ; 
            RECT 187.425 15.465 187.595 20.225 ; 
            RECT 188.715 15.465 188.885 20.225 ; 
            RECT 190.005 15.465 190.175 20.225 ; 
            RECT 196.565 15.465 196.735 20.225 ; 
            RECT 197.855 15.465 198.025 20.225 ; 
            RECT 199.145 15.465 199.315 20.225 ; 
            RECT 205.705 15.465 205.875 20.225 ; 
            RECT 206.995 15.465 207.165 20.225 ; 
            RECT 208.285 15.465 208.455 20.225 ; 
            RECT 214.845 15.465 215.015 20.225 ; 
            RECT 216.135 15.465 216.305 20.225 ; 
            RECT 217.425 15.465 217.595 20.225 ; 
            RECT 223.985 15.465 224.155 20.225 ; 
            RECT 225.275 15.465 225.445 20.225 ; 
            RECT 226.565 15.465 226.735 20.225 ; 
            RECT 233.125 15.465 233.295 20.225 ; 
            RECT 234.415 15.465 234.585 20.225 ; 
            RECT 235.705 15.465 235.875 20.225 ; 
            RECT 242.265 15.465 242.435 20.225 ; 
            RECT 243.555 15.465 243.725 20.225 ; 
            RECT 244.845 15.465 245.015 20.225 ; 
            RECT 251.405 15.465 251.575 20.225 ; 
            RECT 252.695 15.465 252.865 20.225 ; 
            RECT 253.985 15.465 254.155 20.225 ; 
            RECT 259.045 15.465 259.215 20.225 ; 
            RECT 260.335 15.465 260.505 20.225 ; 
            RECT 262.395 15.465 262.565 20.225 ; 
            RECT 263.685 15.465 263.855 20.225 ; 
            RECT 264.975 15.465 265.145 20.225 ; 
            RECT 266.265 15.465 266.435 20.225 ; 
            RECT 267.555 15.465 267.725 20.225 ; 
            RECT 268.845 15.465 269.015 20.225 ; 
            RECT 270.135 15.465 270.305 20.225 ; 
            RECT 271.425 15.465 271.595 20.225 ; 
            RECT 272.715 15.465 272.885 20.225 ; 
            RECT 274.005 15.465 274.175 20.225 ; 
            RECT 275.295 15.465 275.465 20.225 ; 
            RECT 276.585 15.465 276.755 20.225 ; 
            RECT 277.875 15.465 278.045 20.225 ; 
            RECT 279.165 15.465 279.335 20.225 ; 
            RECT 280.455 15.465 280.625 20.225 ; 
            RECT 281.745 15.465 281.915 20.225 ; 
            RECT 283.035 15.465 283.205 20.225 ; 
            RECT 284.325 15.465 284.495 20.225 ; 
            RECT 285.615 15.465 285.785 20.225 ; 
            RECT 286.905 15.465 287.075 20.225 ; 
            RECT 288.195 15.465 288.365 20.225 ; 
            RECT 289.485 15.465 289.655 20.225 ; 
            RECT 290.775 15.465 290.945 20.225 ; 
            RECT 292.065 15.465 292.235 20.225 ; 
            RECT 293.355 15.465 293.525 20.225 ; 
            RECT 6.705 12.115 256.925 12.285 ; 
            RECT 271.67 12.115 284.25 12.285 ; 
            RECT 9.705 14.745 293.295 14.915 ; 
            RECT 1.625 1.05 1.795 11.615 ; 
            RECT 261.835 1.05 262.005 11.615 ; 
            RECT 3.125 15.465 3.295 20.98 ; 
            RECT 260.335 15.465 260.505 20.98 ; 
            RECT 1.08 12.115 256.925 12.285 ; 
            RECT 1.08 12.115 1.25 12.285 ; 
            RECT 271.67 12.115 294.07 12.285 ; 
            RECT 9.705 14.745 294.07 14.915 ; 
            RECT 293.9 12.115 294.07 12.285 ; 
            RECT 293.9 14.745 294.07 14.915 ; 
            RECT 0.205 0.205 294.945 0.455 ; 
            RECT 0.205 23.425 294.945 23.675 ; 
            RECT 0.205 0.205 0.455 23.675 ; 
            RECT 294.695 0.205 294.945 23.675 ; 
        LAYER met1 ;
            RECT 1.05 12.055 1.28 12.345 ; 
            RECT 1.035 12.055 1.295 21.055 ; 
            RECT 1.035 20.735 1.295 21.055 ; 
            RECT 293.87 12.055 294.1 12.345 ; 
            RECT 293.87 14.685 294.1 14.975 ; 
            RECT 293.855 12.055 294.115 22.855 ; 
            RECT 293.855 22.535 294.115 22.855 ; 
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
            RECT 29 13.355 29.26 13.675 ; 
            RECT 33.29 0.185 33.55 11.51 ; 
            RECT 33.85 0.185 34.11 11.51 ; 
            RECT 38.14 1.86 38.4 20.15 ; 
            RECT 38.14 13.955 38.4 14.275 ; 
            RECT 42.43 0.185 42.69 11.51 ; 
            RECT 42.99 0.185 43.25 11.51 ; 
            RECT 47.28 1.86 47.54 20.15 ; 
            RECT 47.28 12.755 47.54 13.075 ; 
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
            RECT 92.98 13.355 93.24 13.675 ; 
            RECT 97.27 0.185 97.53 11.51 ; 
            RECT 97.83 0.185 98.09 11.51 ; 
            RECT 102.12 1.86 102.38 20.15 ; 
            RECT 102.12 13.955 102.38 14.275 ; 
            RECT 106.41 0.185 106.67 11.51 ; 
            RECT 106.97 0.185 107.23 11.51 ; 
            RECT 111.26 1.86 111.52 20.15 ; 
            RECT 111.26 13.355 111.52 13.675 ; 
            RECT 115.55 0.185 115.81 11.51 ; 
            RECT 116.11 0.185 116.37 11.51 ; 
            RECT 120.4 1.86 120.66 20.15 ; 
            RECT 120.4 13.955 120.66 14.275 ; 
            RECT 124.69 0.185 124.95 11.51 ; 
            RECT 125.25 0.185 125.51 11.51 ; 
            RECT 129.54 1.86 129.8 20.15 ; 
            RECT 129.54 12.755 129.8 13.075 ; 
            RECT 133.83 0.185 134.09 11.51 ; 
            RECT 138.12 1.86 138.38 20.15 ; 
            RECT 138.12 12.755 138.38 13.075 ; 
            RECT 138.68 0.185 138.94 11.51 ; 
            RECT 142.97 1.86 143.23 20.15 ; 
            RECT 142.97 13.955 143.23 14.275 ; 
            RECT 147.26 0.185 147.52 11.51 ; 
            RECT 147.82 0.185 148.08 11.51 ; 
            RECT 152.11 1.86 152.37 20.15 ; 
            RECT 152.11 13.355 152.37 13.675 ; 
            RECT 156.4 0.185 156.66 11.51 ; 
            RECT 156.96 0.185 157.22 11.51 ; 
            RECT 161.25 1.86 161.51 20.15 ; 
            RECT 161.25 13.955 161.51 14.275 ; 
            RECT 165.54 0.185 165.8 11.51 ; 
            RECT 166.1 0.185 166.36 11.51 ; 
            RECT 170.39 1.86 170.65 20.15 ; 
            RECT 170.39 13.355 170.65 13.675 ; 
            RECT 174.68 0.185 174.94 11.51 ; 
            RECT 175.24 0.185 175.5 11.51 ; 
            RECT 179.53 1.86 179.79 20.15 ; 
            RECT 179.53 13.955 179.79 14.275 ; 
            RECT 183.82 0.185 184.08 11.51 ; 
            RECT 184.38 0.185 184.64 11.51 ; 
            RECT 188.67 1.86 188.93 20.15 ; 
            RECT 188.67 13.355 188.93 13.675 ; 
            RECT 192.96 0.185 193.22 11.51 ; 
            RECT 193.52 0.185 193.78 11.51 ; 
            RECT 197.81 1.86 198.07 20.15 ; 
            RECT 197.81 13.955 198.07 14.275 ; 
            RECT 202.1 0.185 202.36 11.51 ; 
            RECT 202.66 0.185 202.92 11.51 ; 
            RECT 206.95 1.86 207.21 20.15 ; 
            RECT 206.95 13.355 207.21 13.675 ; 
            RECT 211.24 0.185 211.5 11.51 ; 
            RECT 211.8 0.185 212.06 11.51 ; 
            RECT 216.09 1.86 216.35 20.15 ; 
            RECT 216.09 12.755 216.35 13.075 ; 
            RECT 220.38 0.185 220.64 11.51 ; 
            RECT 220.94 0.185 221.2 11.51 ; 
            RECT 225.23 1.86 225.49 20.15 ; 
            RECT 225.23 13.955 225.49 14.275 ; 
            RECT 229.52 0.185 229.78 11.51 ; 
            RECT 230.08 0.185 230.34 11.51 ; 
            RECT 234.37 1.86 234.63 20.15 ; 
            RECT 234.37 13.355 234.63 13.675 ; 
            RECT 238.66 0.185 238.92 11.51 ; 
            RECT 239.22 0.185 239.48 11.51 ; 
            RECT 243.51 1.86 243.77 20.15 ; 
            RECT 243.51 13.955 243.77 14.275 ; 
            RECT 247.8 0.185 248.06 11.51 ; 
            RECT 248.36 0.185 248.62 11.51 ; 
            RECT 252.65 1.86 252.91 20.15 ; 
            RECT 252.65 13.355 252.91 13.675 ; 
            RECT 256.94 0.185 257.2 11.51 ; 
            RECT 257.5 0.185 257.76 11.51 ; 
            RECT 261.79 0.185 262.05 11.51 ; 
            RECT 271.395 0.185 271.655 11.51 ; 
            RECT 275.685 1.86 275.945 13.075 ; 
            RECT 275.685 12.755 275.945 13.075 ; 
            RECT 279.975 0.185 280.235 11.51 ; 
            RECT 284.265 1.86 284.525 13.075 ; 
            RECT 284.265 12.755 284.525 13.075 ; 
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
            RECT 27.71 15.54 27.97 21.655 ; 
            RECT 27.71 21.335 27.97 21.655 ; 
            RECT 30.29 15.54 30.55 21.655 ; 
            RECT 30.29 21.335 30.55 21.655 ; 
            RECT 36.85 15.54 37.11 22.255 ; 
            RECT 36.85 21.935 37.11 22.255 ; 
            RECT 39.43 15.54 39.69 22.255 ; 
            RECT 39.43 21.935 39.69 22.255 ; 
            RECT 45.99 15.54 46.25 21.055 ; 
            RECT 45.99 20.735 46.25 21.055 ; 
            RECT 48.57 15.54 48.83 21.055 ; 
            RECT 48.57 20.735 48.83 21.055 ; 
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
            RECT 91.69 15.54 91.95 21.655 ; 
            RECT 91.69 21.335 91.95 21.655 ; 
            RECT 94.27 15.54 94.53 21.655 ; 
            RECT 94.27 21.335 94.53 21.655 ; 
            RECT 100.83 15.54 101.09 22.255 ; 
            RECT 100.83 21.935 101.09 22.255 ; 
            RECT 103.41 15.54 103.67 22.255 ; 
            RECT 103.41 21.935 103.67 22.255 ; 
            RECT 109.97 15.54 110.23 21.655 ; 
            RECT 109.97 21.335 110.23 21.655 ; 
            RECT 112.55 15.54 112.81 21.655 ; 
            RECT 112.55 21.335 112.81 21.655 ; 
            RECT 119.11 15.54 119.37 22.255 ; 
            RECT 119.11 21.935 119.37 22.255 ; 
            RECT 121.69 15.54 121.95 22.255 ; 
            RECT 121.69 21.935 121.95 22.255 ; 
            RECT 128.25 15.54 128.51 21.055 ; 
            RECT 128.25 20.735 128.51 21.055 ; 
            RECT 130.83 15.54 131.09 21.055 ; 
            RECT 130.83 20.735 131.09 21.055 ; 
            RECT 136.83 15.54 137.09 21.055 ; 
            RECT 136.83 20.735 137.09 21.055 ; 
            RECT 141.68 15.54 141.94 22.255 ; 
            RECT 141.68 21.935 141.94 22.255 ; 
            RECT 144.26 15.54 144.52 22.255 ; 
            RECT 144.26 21.935 144.52 22.255 ; 
            RECT 150.82 15.54 151.08 21.655 ; 
            RECT 150.82 21.335 151.08 21.655 ; 
            RECT 153.4 15.54 153.66 21.655 ; 
            RECT 153.4 21.335 153.66 21.655 ; 
            RECT 159.96 15.54 160.22 22.255 ; 
            RECT 159.96 21.935 160.22 22.255 ; 
            RECT 162.54 15.54 162.8 22.255 ; 
            RECT 162.54 21.935 162.8 22.255 ; 
            RECT 169.1 15.54 169.36 21.655 ; 
            RECT 169.1 21.335 169.36 21.655 ; 
            RECT 171.68 15.54 171.94 21.655 ; 
            RECT 171.68 21.335 171.94 21.655 ; 
            RECT 178.24 15.54 178.5 22.255 ; 
            RECT 178.24 21.935 178.5 22.255 ; 
            RECT 180.82 15.54 181.08 22.255 ; 
            RECT 180.82 21.935 181.08 22.255 ; 
            RECT 187.38 15.54 187.64 21.655 ; 
            RECT 187.38 21.335 187.64 21.655 ; 
            RECT 189.96 15.54 190.22 21.655 ; 
            RECT 189.96 21.335 190.22 21.655 ; 
            RECT 196.52 15.54 196.78 22.255 ; 
            RECT 196.52 21.935 196.78 22.255 ; 
            RECT 199.1 15.54 199.36 22.255 ; 
            RECT 199.1 21.935 199.36 22.255 ; 
            RECT 205.66 15.54 205.92 21.655 ; 
            RECT 205.66 21.335 205.92 21.655 ; 
            RECT 208.24 15.54 208.5 21.655 ; 
            RECT 208.24 21.335 208.5 21.655 ; 
            RECT 214.8 15.54 215.06 21.055 ; 
            RECT 214.8 20.735 215.06 21.055 ; 
            RECT 217.38 15.54 217.64 21.055 ; 
            RECT 217.38 20.735 217.64 21.055 ; 
            RECT 223.94 15.54 224.2 22.255 ; 
            RECT 223.94 21.935 224.2 22.255 ; 
            RECT 226.52 15.54 226.78 22.255 ; 
            RECT 226.52 21.935 226.78 22.255 ; 
            RECT 233.08 15.54 233.34 21.655 ; 
            RECT 233.08 21.335 233.34 21.655 ; 
            RECT 235.66 15.54 235.92 21.655 ; 
            RECT 235.66 21.335 235.92 21.655 ; 
            RECT 242.22 15.54 242.48 22.255 ; 
            RECT 242.22 21.935 242.48 22.255 ; 
            RECT 244.8 15.54 245.06 22.255 ; 
            RECT 244.8 21.935 245.06 22.255 ; 
            RECT 251.36 15.54 251.62 21.655 ; 
            RECT 251.36 21.335 251.62 21.655 ; 
            RECT 253.94 15.54 254.2 21.655 ; 
            RECT 253.94 21.335 254.2 21.655 ; 
            RECT 259 15.54 259.26 23.695 ; 
            RECT 260.29 15.54 260.55 23.695 ; 
            RECT 262.35 15.54 262.61 22.855 ; 
            RECT 262.35 22.535 262.61 22.855 ; 
            RECT 263.64 13.955 263.9 20.15 ; 
            RECT 263.64 13.955 263.9 14.275 ; 
            RECT 264.93 15.54 265.19 22.855 ; 
            RECT 264.93 22.535 265.19 22.855 ; 
            RECT 266.22 13.955 266.48 20.15 ; 
            RECT 266.22 13.955 266.48 14.275 ; 
            RECT 267.51 15.54 267.77 22.855 ; 
            RECT 267.51 22.535 267.77 22.855 ; 
            RECT 268.8 13.955 269.06 20.15 ; 
            RECT 268.8 13.955 269.06 14.275 ; 
            RECT 270.09 15.54 270.35 22.855 ; 
            RECT 270.09 22.535 270.35 22.855 ; 
            RECT 271.38 13.955 271.64 20.15 ; 
            RECT 271.38 13.955 271.64 14.275 ; 
            RECT 272.67 15.54 272.93 22.855 ; 
            RECT 272.67 22.535 272.93 22.855 ; 
            RECT 273.96 13.955 274.22 20.15 ; 
            RECT 273.96 13.955 274.22 14.275 ; 
            RECT 275.25 15.54 275.51 22.855 ; 
            RECT 275.25 22.535 275.51 22.855 ; 
            RECT 276.54 13.955 276.8 20.15 ; 
            RECT 276.54 13.955 276.8 14.275 ; 
            RECT 277.83 15.54 278.09 22.855 ; 
            RECT 277.83 22.535 278.09 22.855 ; 
            RECT 279.12 13.955 279.38 20.15 ; 
            RECT 279.12 13.955 279.38 14.275 ; 
            RECT 280.41 15.54 280.67 22.855 ; 
            RECT 280.41 22.535 280.67 22.855 ; 
            RECT 281.7 13.955 281.96 20.15 ; 
            RECT 281.7 13.955 281.96 14.275 ; 
            RECT 282.99 15.54 283.25 22.855 ; 
            RECT 282.99 22.535 283.25 22.855 ; 
            RECT 284.28 13.955 284.54 20.15 ; 
            RECT 284.28 13.955 284.54 14.275 ; 
            RECT 285.57 15.54 285.83 22.855 ; 
            RECT 285.57 22.535 285.83 22.855 ; 
            RECT 286.86 13.955 287.12 20.15 ; 
            RECT 286.86 13.955 287.12 14.275 ; 
            RECT 288.15 15.54 288.41 22.855 ; 
            RECT 288.15 22.535 288.41 22.855 ; 
            RECT 289.44 13.955 289.7 20.15 ; 
            RECT 289.44 13.955 289.7 14.275 ; 
            RECT 290.73 15.54 290.99 22.855 ; 
            RECT 290.73 22.535 290.99 22.855 ; 
            RECT 292.02 13.955 292.28 20.15 ; 
            RECT 292.02 13.955 292.28 14.275 ; 
            RECT 293.31 15.54 293.57 22.855 ; 
            RECT 293.31 22.535 293.57 22.855 ; 
        LAYER met2 ;
            RECT 1.005 20.765 1.325 21.025 ; 
            RECT 293.825 22.565 294.145 22.825 ; 
            RECT 10.69 13.385 11.01 13.645 ; 
            RECT 19.83 13.985 20.15 14.245 ; 
            RECT 28.97 13.385 29.29 13.645 ; 
            RECT 38.11 13.985 38.43 14.245 ; 
            RECT 47.25 12.785 47.57 13.045 ; 
            RECT 56.39 13.385 56.71 13.645 ; 
            RECT 65.53 13.985 65.85 14.245 ; 
            RECT 74.67 13.385 74.99 13.645 ; 
            RECT 83.81 13.985 84.13 14.245 ; 
            RECT 92.95 13.385 93.27 13.645 ; 
            RECT 102.09 13.985 102.41 14.245 ; 
            RECT 111.23 13.385 111.55 13.645 ; 
            RECT 120.37 13.985 120.69 14.245 ; 
            RECT 129.51 12.785 129.83 13.045 ; 
            RECT 138.09 12.785 138.41 13.045 ; 
            RECT 142.94 13.985 143.26 14.245 ; 
            RECT 152.08 13.385 152.4 13.645 ; 
            RECT 161.22 13.985 161.54 14.245 ; 
            RECT 170.36 13.385 170.68 13.645 ; 
            RECT 179.5 13.985 179.82 14.245 ; 
            RECT 188.64 13.385 188.96 13.645 ; 
            RECT 197.78 13.985 198.1 14.245 ; 
            RECT 206.92 13.385 207.24 13.645 ; 
            RECT 216.06 12.785 216.38 13.045 ; 
            RECT 225.2 13.985 225.52 14.245 ; 
            RECT 234.34 13.385 234.66 13.645 ; 
            RECT 243.48 13.985 243.8 14.245 ; 
            RECT 252.62 13.385 252.94 13.645 ; 
            RECT 275.655 12.785 275.975 13.045 ; 
            RECT 284.235 12.785 284.555 13.045 ; 
            RECT 9.4 21.365 9.72 21.625 ; 
            RECT 11.98 21.365 12.3 21.625 ; 
            RECT 18.54 21.965 18.86 22.225 ; 
            RECT 21.12 21.965 21.44 22.225 ; 
            RECT 27.68 21.365 28 21.625 ; 
            RECT 30.26 21.365 30.58 21.625 ; 
            RECT 36.82 21.965 37.14 22.225 ; 
            RECT 39.4 21.965 39.72 22.225 ; 
            RECT 45.96 20.765 46.28 21.025 ; 
            RECT 48.54 20.765 48.86 21.025 ; 
            RECT 55.1 21.365 55.42 21.625 ; 
            RECT 57.68 21.365 58 21.625 ; 
            RECT 64.24 21.965 64.56 22.225 ; 
            RECT 66.82 21.965 67.14 22.225 ; 
            RECT 73.38 21.365 73.7 21.625 ; 
            RECT 75.96 21.365 76.28 21.625 ; 
            RECT 82.52 21.965 82.84 22.225 ; 
            RECT 85.1 21.965 85.42 22.225 ; 
            RECT 91.66 21.365 91.98 21.625 ; 
            RECT 94.24 21.365 94.56 21.625 ; 
            RECT 100.8 21.965 101.12 22.225 ; 
            RECT 103.38 21.965 103.7 22.225 ; 
            RECT 109.94 21.365 110.26 21.625 ; 
            RECT 112.52 21.365 112.84 21.625 ; 
            RECT 119.08 21.965 119.4 22.225 ; 
            RECT 121.66 21.965 121.98 22.225 ; 
            RECT 128.22 20.765 128.54 21.025 ; 
            RECT 130.8 20.765 131.12 21.025 ; 
            RECT 136.8 20.765 137.12 21.025 ; 
            RECT 141.65 21.965 141.97 22.225 ; 
            RECT 144.23 21.965 144.55 22.225 ; 
            RECT 150.79 21.365 151.11 21.625 ; 
            RECT 153.37 21.365 153.69 21.625 ; 
            RECT 159.93 21.965 160.25 22.225 ; 
            RECT 162.51 21.965 162.83 22.225 ; 
            RECT 169.07 21.365 169.39 21.625 ; 
            RECT 171.65 21.365 171.97 21.625 ; 
            RECT 178.21 21.965 178.53 22.225 ; 
            RECT 180.79 21.965 181.11 22.225 ; 
            RECT 187.35 21.365 187.67 21.625 ; 
            RECT 189.93 21.365 190.25 21.625 ; 
            RECT 196.49 21.965 196.81 22.225 ; 
            RECT 199.07 21.965 199.39 22.225 ; 
            RECT 205.63 21.365 205.95 21.625 ; 
            RECT 208.21 21.365 208.53 21.625 ; 
            RECT 214.77 20.765 215.09 21.025 ; 
            RECT 217.35 20.765 217.67 21.025 ; 
            RECT 223.91 21.965 224.23 22.225 ; 
            RECT 226.49 21.965 226.81 22.225 ; 
            RECT 233.05 21.365 233.37 21.625 ; 
            RECT 235.63 21.365 235.95 21.625 ; 
            RECT 242.19 21.965 242.51 22.225 ; 
            RECT 244.77 21.965 245.09 22.225 ; 
            RECT 251.33 21.365 251.65 21.625 ; 
            RECT 253.91 21.365 254.23 21.625 ; 
            RECT 262.32 22.565 262.64 22.825 ; 
            RECT 263.61 13.985 263.93 14.245 ; 
            RECT 264.9 22.565 265.22 22.825 ; 
            RECT 266.19 13.985 266.51 14.245 ; 
            RECT 267.48 22.565 267.8 22.825 ; 
            RECT 268.77 13.985 269.09 14.245 ; 
            RECT 270.06 22.565 270.38 22.825 ; 
            RECT 271.35 13.985 271.67 14.245 ; 
            RECT 272.64 22.565 272.96 22.825 ; 
            RECT 273.93 13.985 274.25 14.245 ; 
            RECT 275.22 22.565 275.54 22.825 ; 
            RECT 276.51 13.985 276.83 14.245 ; 
            RECT 277.8 22.565 278.12 22.825 ; 
            RECT 279.09 13.985 279.41 14.245 ; 
            RECT 280.38 22.565 280.7 22.825 ; 
            RECT 281.67 13.985 281.99 14.245 ; 
            RECT 282.96 22.565 283.28 22.825 ; 
            RECT 284.25 13.985 284.57 14.245 ; 
            RECT 285.54 22.565 285.86 22.825 ; 
            RECT 286.83 13.985 287.15 14.245 ; 
            RECT 288.12 22.565 288.44 22.825 ; 
            RECT 289.41 13.985 289.73 14.245 ; 
            RECT 290.7 22.565 291.02 22.825 ; 
            RECT 291.99 13.985 292.31 14.245 ; 
            RECT 293.28 22.565 293.6 22.825 ; 
            RECT 47.25 12.765 216.38 13.065 ; 
            RECT 263.61 12.765 292.31 14.265 ; 
    END 
END mirror_n_cascode 
END LIBRARY 

