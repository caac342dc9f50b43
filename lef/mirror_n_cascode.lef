VERSION 5.8 ; 
MACRO mirror_n_cascode
    CLASS BLOCK  ;
    FOREIGN mirror_n_cascode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 386.44 BY 23.88 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.005 20.745 319.74 21.045 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 10.9 21.345 344.02 21.645 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 23.04 21.945 331.88 22.245 ; 
        END 
    END OUT2 
    PIN MIDDLE1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.19 13.365 339.73 13.665 ; 
        END 
    END MIDDLE1 
    PIN MIDDLE2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 27.33 13.965 327.59 14.265 ; 
        END 
    END MIDDLE2 
    PIN CG 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 353.61 22.545 385.435 22.845 ; 
        END 
    END CG 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.185 0.185 386.255 0.475 ; 
                RECT 0.185 23.405 386.255 23.695 ; 
                RECT 0.185 0.185 0.475 23.695 ; 
                RECT 385.965 0.185 386.255 23.695 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 3.125 1.755 3.295 11.615 ; 
            RECT 7.415 1.755 7.585 11.615 ; 
            RECT 10.975 1.755 11.145 11.615 ; 
            RECT 15.265 1.755 15.435 11.615 ; 
            RECT 19.555 1.755 19.725 11.615 ; 
            RECT 23.115 1.755 23.285 11.615 ; 
            RECT 27.405 1.755 27.575 11.615 ; 
            RECT 31.695 1.755 31.865 11.615 ; 
            RECT 35.255 1.755 35.425 11.615 ; 
            RECT 39.545 1.755 39.715 11.615 ; 
            RECT 43.835 1.755 44.005 11.615 ; 
            RECT 47.395 1.755 47.565 11.615 ; 
            RECT 51.685 1.755 51.855 11.615 ; 
            RECT 55.975 1.755 56.145 11.615 ; 
            RECT 59.535 1.755 59.705 11.615 ; 
            RECT 63.825 1.755 63.995 11.615 ; 
            RECT 68.115 1.755 68.285 11.615 ; 
            RECT 71.675 1.755 71.845 11.615 ; 
            RECT 75.965 1.755 76.135 11.615 ; 
            RECT 80.255 1.755 80.425 11.615 ; 
            RECT 83.815 1.755 83.985 11.615 ; 
            RECT 88.105 1.755 88.275 11.615 ; 
            RECT 92.395 1.755 92.565 11.615 ; 
            RECT 95.955 1.755 96.125 11.615 ; 
            RECT 100.245 1.755 100.415 11.615 ; 
            RECT 104.535 1.755 104.705 11.615 ; 
            RECT 108.095 1.755 108.265 11.615 ; 
            RECT 112.385 1.755 112.555 11.615 ; 
            RECT 116.675 1.755 116.845 11.615 ; 
            RECT 120.235 1.755 120.405 11.615 ; 
            RECT 124.525 1.755 124.695 11.615 ; 
            RECT 128.815 1.755 128.985 11.615 ; 
            RECT 132.375 1.755 132.545 11.615 ; 
            RECT 136.665 1.755 136.835 11.615 ; 
            RECT 140.955 1.755 141.125 11.615 ; 
            RECT 144.515 1.755 144.685 11.615 ; 
            RECT 148.805 1.755 148.975 11.615 ; 
            RECT 153.095 1.755 153.265 11.615 ; 
            RECT 156.655 1.755 156.825 11.615 ; 
            RECT 160.945 1.755 161.115 11.615 ; 
            RECT 165.235 1.755 165.405 11.615 ; 
            RECT 168.795 1.755 168.965 11.615 ; 
            RECT 173.085 1.755 173.255 11.615 ; 
            RECT 177.375 1.755 177.545 11.615 ; 
            RECT 181.665 1.755 181.835 11.615 ; 
            RECT 185.955 1.755 186.125 11.615 ; 
            RECT 189.515 1.755 189.685 11.615 ; 
            RECT 193.805 1.755 193.975 11.615 ; 
            RECT 198.095 1.755 198.265 11.615 ; 
            RECT 201.655 1.755 201.825 11.615 ; 
            RECT 205.945 1.755 206.115 11.615 ; 
            RECT 210.235 1.755 210.405 11.615 ; 
            RECT 213.795 1.755 213.965 11.615 ; 
            RECT 218.085 1.755 218.255 11.615 ; 
            RECT 222.375 1.755 222.545 11.615 ; 
            RECT 225.935 1.755 226.105 11.615 ; 
            RECT 230.225 1.755 230.395 11.615 ; 
            RECT 234.515 1.755 234.685 11.615 ; 
            RECT 238.075 1.755 238.245 11.615 ; 
            RECT 242.365 1.755 242.535 11.615 ; 
            RECT 246.655 1.755 246.825 11.615 ; 
            RECT 250.215 1.755 250.385 11.615 ; 
            RECT 254.505 1.755 254.675 11.615 ; 
            RECT 258.795 1.755 258.965 11.615 ; 
            RECT 262.355 1.755 262.525 11.615 ; 
            RECT 266.645 1.755 266.815 11.615 ; 
            RECT 270.935 1.755 271.105 11.615 ; 
            RECT 274.495 1.755 274.665 11.615 ; 
            RECT 278.785 1.755 278.955 11.615 ; 
            RECT 283.075 1.755 283.245 11.615 ; 
            RECT 286.635 1.755 286.805 11.615 ; 
            RECT 290.925 1.755 291.095 11.615 ; 
            RECT 295.215 1.755 295.385 11.615 ; 
            RECT 298.775 1.755 298.945 11.615 ; 
            RECT 303.065 1.755 303.235 11.615 ; 
            RECT 307.355 1.755 307.525 11.615 ; 
            RECT 310.915 1.755 311.085 11.615 ; 
            RECT 315.205 1.755 315.375 11.615 ; 
            RECT 319.495 1.755 319.665 11.615 ; 
            RECT 323.055 1.755 323.225 11.615 ; 
            RECT 327.345 1.755 327.515 11.615 ; 
            RECT 331.635 1.755 331.805 11.615 ; 
            RECT 335.195 1.755 335.365 11.615 ; 
            RECT 339.485 1.755 339.655 11.615 ; 
            RECT 343.775 1.755 343.945 11.615 ; 
            RECT 347.335 1.755 347.505 11.615 ; 
            RECT 351.625 1.755 351.795 11.615 ; 
            RECT 362.73 1.755 362.9 11.615 ; 
            RECT 367.02 1.755 367.19 11.615 ; 
            RECT 371.31 1.755 371.48 11.615 ; 
            RECT 375.6 1.755 375.77 11.615 ; 
            RECT 3.125 15.465 3.295 20.225 ; 
            RECT 7.415 15.465 7.585 20.225 ; 
            RECT 10.975 15.465 11.145 20.225 ; 
            RECT 15.265 15.465 15.435 20.225 ; 
            RECT 19.555 15.465 19.725 20.225 ; 
            RECT 23.115 15.465 23.285 20.225 ; 
            RECT 27.405 15.465 27.575 20.225 ; 
            RECT 31.695 15.465 31.865 20.225 ; 
            RECT 35.255 15.465 35.425 20.225 ; 
            RECT 39.545 15.465 39.715 20.225 ; 
            RECT 43.835 15.465 44.005 20.225 ; 
            RECT 47.395 15.465 47.565 20.225 ; 
            RECT 51.685 15.465 51.855 20.225 ; 
            RECT 55.975 15.465 56.145 20.225 ; 
            RECT 59.535 15.465 59.705 20.225 ; 
            RECT 63.825 15.465 63.995 20.225 ; 
            RECT 68.115 15.465 68.285 20.225 ; 
            RECT 71.675 15.465 71.845 20.225 ; 
            RECT 75.965 15.465 76.135 20.225 ; 
            RECT 80.255 15.465 80.425 20.225 ; 
            RECT 83.815 15.465 83.985 20.225 ; 
            RECT 88.105 15.465 88.275 20.225 ; 
            RECT 92.395 15.465 92.565 20.225 ; 
            RECT 95.955 15.465 96.125 20.225 ; 
            RECT 100.245 15.465 100.415 20.225 ; 
            RECT 104.535 15.465 104.705 20.225 ; 
            RECT 108.095 15.465 108.265 20.225 ; 
            RECT 112.385 15.465 112.555 20.225 ; 
            RECT 116.675 15.465 116.845 20.225 ; 
            RECT 120.235 15.465 120.405 20.225 ; 
            RECT 124.525 15.465 124.695 20.225 ; 
            RECT 128.815 15.465 128.985 20.225 ; 
            RECT 132.375 15.465 132.545 20.225 ; 
            RECT 136.665 15.465 136.835 20.225 ; 
            RECT 140.955 15.465 141.125 20.225 ; 
            RECT 144.515 15.465 144.685 20.225 ; 
            RECT 148.805 15.465 148.975 20.225 ; 
            RECT 153.095 15.465 153.265 20.225 ; 
            RECT 156.655 15.465 156.825 20.225 ; 
            RECT 160.945 15.465 161.115 20.225 ; 
            RECT 165.235 15.465 165.405 20.225 ; 
            RECT 168.795 15.465 168.965 20.225 ; 
            RECT 173.085 15.465 173.255 20.225 ; 
            RECT 177.375 15.465 177.545 20.225 ; 
            RECT 181.665 15.465 181.835 20.225 ; 
            RECT 185.955 15.465 186.125 20.225 ; 
            RECT 189.515 15.465 189.685 20.225 ; 
            RECT 193.805 15.465 193.975 20.225 ; 
            RECT 198.095 15.465 198.265 20.225 ; 
            RECT 201.655 15.465 201.825 20.225 ; 
            RECT 205.945 15.465 206.115 20.225 ; 
            RECT 210.235 15.465 210.405 20.225 ; 
            RECT 213.795 15.465 213.965 20.225 ; 
            RECT 218.085 15.465 218.255 20.225 ; 
            RECT 222.375 15.465 222.545 20.225 ; 
            RECT 225.935 15.465 226.105 20.225 ; 
            RECT 230.225 15.465 230.395 20.225 ; 
            RECT 234.515 15.465 234.685 20.225 ; 
            RECT 238.075 15.465 238.245 20.225 ; 
            RECT 242.365 15.465 242.535 20.225 ; 
            RECT 246.655 15.465 246.825 20.225 ; 
            RECT 250.215 15.465 250.385 20.225 ; 
            RECT 254.505 15.465 254.675 20.225 ; 
            RECT 258.795 15.465 258.965 20.225 ; 
            RECT 262.355 15.465 262.525 20.225 ; 
            RECT 266.645 15.465 266.815 20.225 ; 
            RECT 270.935 15.465 271.105 20.225 ; 
            RECT 274.495 15.465 274.665 20.225 ; 
            RECT 278.785 15.465 278.955 20.225 ; 
            RECT 283.075 15.465 283.245 20.225 ; 
            RECT 286.635 15.465 286.805 20.225 ; 
            RECT 290.925 15.465 291.095 20.225 ; 
            RECT 295.215 15.465 295.385 20.225 ; 
            RECT 298.775 15.465 298.945 20.225 ; 
            RECT 303.065 15.465 303.235 20.225 ; 
            RECT 307.355 15.465 307.525 20.225 ; 
            RECT 310.915 15.465 311.085 20.225 ; 
            RECT 315.205 15.465 315.375 20.225 ; 
            RECT 319.495 15.465 319.665 20.225 ; 
            RECT 323.055 15.465 323.225 20.225 ; 
            RECT 327.345 15.465 327.515 20.225 ; 
            RECT 331.635 15.465 331.805 20.225 ; 
            RECT 335.195 15.465 335.365 20.225 ; 
            RECT 339.485 15.465 339.655 20.225 ; 
            RECT 343.775 15.465 343.945 20.225 ; 
            RECT 347.335 15.465 347.505 20.225 ; 
            RECT 351.625 15.465 351.795 20.225 ; 
            RECT 353.685 15.465 353.855 20.225 ; 
            RECT 354.975 15.465 355.145 20.225 ; 
            RECT 356.265 15.465 356.435 20.225 ; 
            RECT 357.555 15.465 357.725 20.225 ; 
            RECT 358.845 15.465 359.015 20.225 ; 
            RECT 360.135 15.465 360.305 20.225 ; 
            RECT 361.425 15.465 361.595 20.225 ; 
            RECT 362.715 15.465 362.885 20.225 ; 
            RECT 364.005 15.465 364.175 20.225 ; 
            RECT 365.295 15.465 365.465 20.225 ; 
            RECT 366.585 15.465 366.755 20.225 ; 
            RECT 367.875 15.465 368.045 20.225 ; 
            RECT 369.165 15.465 369.335 20.225 ; 
            RECT 370.455 15.465 370.625 20.225 ; 
            RECT 371.745 15.465 371.915 20.225 ; 
            RECT 373.035 15.465 373.205 20.225 ; 
            RECT 374.325 15.465 374.495 20.225 ; 
            RECT 375.615 15.465 375.785 20.225 ; 
            RECT 376.905 15.465 377.075 20.225 ; 
            RECT 378.195 15.465 378.365 20.225 ; 
            RECT 379.485 15.465 379.655 20.225 ; 
            RECT 380.775 15.465 380.945 20.225 ; 
            RECT 382.065 15.465 382.235 20.225 ; 
            RECT 383.355 15.465 383.525 20.225 ; 
            RECT 384.645 15.465 384.815 20.225 ; 
            RECT 11.205 12.115 343.715 12.285 ; 
            RECT 362.96 12.115 375.54 12.285 ; 
            RECT 12.705 14.745 384.585 14.915 ; 
            RECT 3.125 1.05 3.295 11.615 ; 
            RECT 351.625 1.05 351.795 11.615 ; 
            RECT 3.125 15.465 3.295 20.98 ; 
            RECT 351.625 15.465 351.795 20.98 ; 
            RECT 1.08 12.115 343.715 12.285 ; 
            RECT 1.08 12.115 1.25 12.285 ; 
            RECT 362.96 12.115 385.36 12.285 ; 
            RECT 12.705 14.745 385.36 14.915 ; 
            RECT 385.19 12.115 385.36 12.285 ; 
            RECT 385.19 14.745 385.36 14.915 ; 
            RECT 0.205 0.205 386.235 0.455 ; 
            RECT 0.205 23.425 386.235 23.675 ; 
            RECT 0.205 0.205 0.455 23.675 ; 
            RECT 385.985 0.205 386.235 23.675 ; 
        LAYER met1 ;
            RECT 1.05 12.055 1.28 12.345 ; 
            RECT 1.035 12.055 1.295 21.055 ; 
            RECT 1.035 20.735 1.295 21.055 ; 
            RECT 385.16 12.055 385.39 12.345 ; 
            RECT 385.16 14.685 385.39 14.975 ; 
            RECT 385.145 12.055 385.405 22.855 ; 
            RECT 385.145 22.535 385.405 22.855 ; 
            RECT 3.08 0.185 3.34 11.51 ; 
            RECT 7.37 0.185 7.63 11.51 ; 
            RECT 10.93 0.185 11.19 11.51 ; 
            RECT 15.22 1.86 15.48 20.15 ; 
            RECT 15.22 13.355 15.48 13.675 ; 
            RECT 19.51 0.185 19.77 11.51 ; 
            RECT 23.07 0.185 23.33 11.51 ; 
            RECT 27.36 1.86 27.62 20.15 ; 
            RECT 27.36 13.955 27.62 14.275 ; 
            RECT 31.65 0.185 31.91 11.51 ; 
            RECT 35.21 0.185 35.47 11.51 ; 
            RECT 39.5 1.86 39.76 20.15 ; 
            RECT 39.5 12.755 39.76 13.075 ; 
            RECT 43.79 0.185 44.05 11.51 ; 
            RECT 47.35 0.185 47.61 11.51 ; 
            RECT 51.64 1.86 51.9 20.15 ; 
            RECT 51.64 13.355 51.9 13.675 ; 
            RECT 55.93 0.185 56.19 11.51 ; 
            RECT 59.49 0.185 59.75 11.51 ; 
            RECT 63.78 1.86 64.04 20.15 ; 
            RECT 63.78 13.955 64.04 14.275 ; 
            RECT 68.07 0.185 68.33 11.51 ; 
            RECT 71.63 0.185 71.89 11.51 ; 
            RECT 75.92 1.86 76.18 20.15 ; 
            RECT 75.92 13.355 76.18 13.675 ; 
            RECT 80.21 0.185 80.47 11.51 ; 
            RECT 83.77 0.185 84.03 11.51 ; 
            RECT 88.06 1.86 88.32 20.15 ; 
            RECT 88.06 13.955 88.32 14.275 ; 
            RECT 92.35 0.185 92.61 11.51 ; 
            RECT 95.91 0.185 96.17 11.51 ; 
            RECT 100.2 1.86 100.46 20.15 ; 
            RECT 100.2 13.355 100.46 13.675 ; 
            RECT 104.49 0.185 104.75 11.51 ; 
            RECT 108.05 0.185 108.31 11.51 ; 
            RECT 112.34 1.86 112.6 20.15 ; 
            RECT 112.34 13.955 112.6 14.275 ; 
            RECT 116.63 0.185 116.89 11.51 ; 
            RECT 120.19 0.185 120.45 11.51 ; 
            RECT 124.48 1.86 124.74 20.15 ; 
            RECT 124.48 12.755 124.74 13.075 ; 
            RECT 128.77 0.185 129.03 11.51 ; 
            RECT 132.33 0.185 132.59 11.51 ; 
            RECT 136.62 1.86 136.88 20.15 ; 
            RECT 136.62 13.355 136.88 13.675 ; 
            RECT 140.91 0.185 141.17 11.51 ; 
            RECT 144.47 0.185 144.73 11.51 ; 
            RECT 148.76 1.86 149.02 20.15 ; 
            RECT 148.76 13.955 149.02 14.275 ; 
            RECT 153.05 0.185 153.31 11.51 ; 
            RECT 156.61 0.185 156.87 11.51 ; 
            RECT 160.9 1.86 161.16 20.15 ; 
            RECT 160.9 13.355 161.16 13.675 ; 
            RECT 165.19 0.185 165.45 11.51 ; 
            RECT 168.75 0.185 169.01 11.51 ; 
            RECT 173.04 1.86 173.3 20.15 ; 
            RECT 173.04 13.955 173.3 14.275 ; 
            RECT 177.33 0.185 177.59 11.51 ; 
            RECT 181.62 1.86 181.88 20.15 ; 
            RECT 181.62 13.955 181.88 14.275 ; 
            RECT 185.91 0.185 186.17 11.51 ; 
            RECT 189.47 0.185 189.73 11.51 ; 
            RECT 193.76 1.86 194.02 20.15 ; 
            RECT 193.76 13.355 194.02 13.675 ; 
            RECT 198.05 0.185 198.31 11.51 ; 
            RECT 201.61 0.185 201.87 11.51 ; 
            RECT 205.9 1.86 206.16 20.15 ; 
            RECT 205.9 13.955 206.16 14.275 ; 
            RECT 210.19 0.185 210.45 11.51 ; 
            RECT 213.75 0.185 214.01 11.51 ; 
            RECT 218.04 1.86 218.3 20.15 ; 
            RECT 218.04 13.355 218.3 13.675 ; 
            RECT 222.33 0.185 222.59 11.51 ; 
            RECT 225.89 0.185 226.15 11.51 ; 
            RECT 230.18 1.86 230.44 20.15 ; 
            RECT 230.18 12.755 230.44 13.075 ; 
            RECT 234.47 0.185 234.73 11.51 ; 
            RECT 238.03 0.185 238.29 11.51 ; 
            RECT 242.32 1.86 242.58 20.15 ; 
            RECT 242.32 13.955 242.58 14.275 ; 
            RECT 246.61 0.185 246.87 11.51 ; 
            RECT 250.17 0.185 250.43 11.51 ; 
            RECT 254.46 1.86 254.72 20.15 ; 
            RECT 254.46 13.355 254.72 13.675 ; 
            RECT 258.75 0.185 259.01 11.51 ; 
            RECT 262.31 0.185 262.57 11.51 ; 
            RECT 266.6 1.86 266.86 20.15 ; 
            RECT 266.6 13.955 266.86 14.275 ; 
            RECT 270.89 0.185 271.15 11.51 ; 
            RECT 274.45 0.185 274.71 11.51 ; 
            RECT 278.74 1.86 279 20.15 ; 
            RECT 278.74 13.355 279 13.675 ; 
            RECT 283.03 0.185 283.29 11.51 ; 
            RECT 286.59 0.185 286.85 11.51 ; 
            RECT 290.88 1.86 291.14 20.15 ; 
            RECT 290.88 13.955 291.14 14.275 ; 
            RECT 295.17 0.185 295.43 11.51 ; 
            RECT 298.73 0.185 298.99 11.51 ; 
            RECT 303.02 1.86 303.28 20.15 ; 
            RECT 303.02 13.355 303.28 13.675 ; 
            RECT 307.31 0.185 307.57 11.51 ; 
            RECT 310.87 0.185 311.13 11.51 ; 
            RECT 315.16 1.86 315.42 20.15 ; 
            RECT 315.16 12.755 315.42 13.075 ; 
            RECT 319.45 0.185 319.71 11.51 ; 
            RECT 323.01 0.185 323.27 11.51 ; 
            RECT 327.3 1.86 327.56 20.15 ; 
            RECT 327.3 13.955 327.56 14.275 ; 
            RECT 331.59 0.185 331.85 11.51 ; 
            RECT 335.15 0.185 335.41 11.51 ; 
            RECT 339.44 1.86 339.7 20.15 ; 
            RECT 339.44 13.355 339.7 13.675 ; 
            RECT 343.73 0.185 343.99 11.51 ; 
            RECT 347.29 0.185 347.55 11.51 ; 
            RECT 351.58 0.185 351.84 11.51 ; 
            RECT 362.685 0.185 362.945 11.51 ; 
            RECT 366.975 1.86 367.235 13.075 ; 
            RECT 366.975 12.755 367.235 13.075 ; 
            RECT 371.265 0.185 371.525 11.51 ; 
            RECT 375.555 1.86 375.815 13.075 ; 
            RECT 375.555 12.755 375.815 13.075 ; 
            RECT 3.08 15.54 3.34 23.695 ; 
            RECT 7.37 15.54 7.63 23.695 ; 
            RECT 10.93 15.54 11.19 21.655 ; 
            RECT 10.93 21.335 11.19 21.655 ; 
            RECT 19.51 15.54 19.77 21.655 ; 
            RECT 19.51 21.335 19.77 21.655 ; 
            RECT 23.07 15.54 23.33 22.255 ; 
            RECT 23.07 21.935 23.33 22.255 ; 
            RECT 31.65 15.54 31.91 22.255 ; 
            RECT 31.65 21.935 31.91 22.255 ; 
            RECT 35.21 15.54 35.47 21.055 ; 
            RECT 35.21 20.735 35.47 21.055 ; 
            RECT 43.79 15.54 44.05 21.055 ; 
            RECT 43.79 20.735 44.05 21.055 ; 
            RECT 47.35 15.54 47.61 21.655 ; 
            RECT 47.35 21.335 47.61 21.655 ; 
            RECT 55.93 15.54 56.19 21.655 ; 
            RECT 55.93 21.335 56.19 21.655 ; 
            RECT 59.49 15.54 59.75 22.255 ; 
            RECT 59.49 21.935 59.75 22.255 ; 
            RECT 68.07 15.54 68.33 22.255 ; 
            RECT 68.07 21.935 68.33 22.255 ; 
            RECT 71.63 15.54 71.89 21.655 ; 
            RECT 71.63 21.335 71.89 21.655 ; 
            RECT 80.21 15.54 80.47 21.655 ; 
            RECT 80.21 21.335 80.47 21.655 ; 
            RECT 83.77 15.54 84.03 22.255 ; 
            RECT 83.77 21.935 84.03 22.255 ; 
            RECT 92.35 15.54 92.61 22.255 ; 
            RECT 92.35 21.935 92.61 22.255 ; 
            RECT 95.91 15.54 96.17 21.655 ; 
            RECT 95.91 21.335 96.17 21.655 ; 
            RECT 104.49 15.54 104.75 21.655 ; 
            RECT 104.49 21.335 104.75 21.655 ; 
            RECT 108.05 15.54 108.31 22.255 ; 
            RECT 108.05 21.935 108.31 22.255 ; 
            RECT 116.63 15.54 116.89 22.255 ; 
            RECT 116.63 21.935 116.89 22.255 ; 
            RECT 120.19 15.54 120.45 21.055 ; 
            RECT 120.19 20.735 120.45 21.055 ; 
            RECT 128.77 15.54 129.03 21.055 ; 
            RECT 128.77 20.735 129.03 21.055 ; 
            RECT 132.33 15.54 132.59 21.655 ; 
            RECT 132.33 21.335 132.59 21.655 ; 
            RECT 140.91 15.54 141.17 21.655 ; 
            RECT 140.91 21.335 141.17 21.655 ; 
            RECT 144.47 15.54 144.73 22.255 ; 
            RECT 144.47 21.935 144.73 22.255 ; 
            RECT 153.05 15.54 153.31 22.255 ; 
            RECT 153.05 21.935 153.31 22.255 ; 
            RECT 156.61 15.54 156.87 21.655 ; 
            RECT 156.61 21.335 156.87 21.655 ; 
            RECT 165.19 15.54 165.45 21.655 ; 
            RECT 165.19 21.335 165.45 21.655 ; 
            RECT 168.75 15.54 169.01 22.255 ; 
            RECT 168.75 21.935 169.01 22.255 ; 
            RECT 177.33 15.54 177.59 22.255 ; 
            RECT 177.33 21.935 177.59 22.255 ; 
            RECT 185.91 15.54 186.17 22.255 ; 
            RECT 185.91 21.935 186.17 22.255 ; 
            RECT 189.47 15.54 189.73 21.655 ; 
            RECT 189.47 21.335 189.73 21.655 ; 
            RECT 198.05 15.54 198.31 21.655 ; 
            RECT 198.05 21.335 198.31 21.655 ; 
            RECT 201.61 15.54 201.87 22.255 ; 
            RECT 201.61 21.935 201.87 22.255 ; 
            RECT 210.19 15.54 210.45 22.255 ; 
            RECT 210.19 21.935 210.45 22.255 ; 
            RECT 213.75 15.54 214.01 21.655 ; 
            RECT 213.75 21.335 214.01 21.655 ; 
            RECT 222.33 15.54 222.59 21.655 ; 
            RECT 222.33 21.335 222.59 21.655 ; 
            RECT 225.89 15.54 226.15 21.055 ; 
            RECT 225.89 20.735 226.15 21.055 ; 
            RECT 234.47 15.54 234.73 21.055 ; 
            RECT 234.47 20.735 234.73 21.055 ; 
            RECT 238.03 15.54 238.29 22.255 ; 
            RECT 238.03 21.935 238.29 22.255 ; 
            RECT 246.61 15.54 246.87 22.255 ; 
            RECT 246.61 21.935 246.87 22.255 ; 
            RECT 250.17 15.54 250.43 21.655 ; 
            RECT 250.17 21.335 250.43 21.655 ; 
            RECT 258.75 15.54 259.01 21.655 ; 
            RECT 258.75 21.335 259.01 21.655 ; 
            RECT 262.31 15.54 262.57 22.255 ; 
            RECT 262.31 21.935 262.57 22.255 ; 
            RECT 270.89 15.54 271.15 22.255 ; 
            RECT 270.89 21.935 271.15 22.255 ; 
            RECT 274.45 15.54 274.71 21.655 ; 
            RECT 274.45 21.335 274.71 21.655 ; 
            RECT 283.03 15.54 283.29 21.655 ; 
            RECT 283.03 21.335 283.29 21.655 ; 
            RECT 286.59 15.54 286.85 22.255 ; 
            RECT 286.59 21.935 286.85 22.255 ; 
            RECT 295.17 15.54 295.43 22.255 ; 
            RECT 295.17 21.935 295.43 22.255 ; 
            RECT 298.73 15.54 298.99 21.655 ; 
            RECT 298.73 21.335 298.99 21.655 ; 
            RECT 307.31 15.54 307.57 21.655 ; 
            RECT 307.31 21.335 307.57 21.655 ; 
            RECT 310.87 15.54 311.13 21.055 ; 
            RECT 310.87 20.735 311.13 21.055 ; 
            RECT 319.45 15.54 319.71 21.055 ; 
            RECT 319.45 20.735 319.71 21.055 ; 
            RECT 323.01 15.54 323.27 22.255 ; 
            RECT 323.01 21.935 323.27 22.255 ; 
            RECT 331.59 15.54 331.85 22.255 ; 
            RECT 331.59 21.935 331.85 22.255 ; 
            RECT 335.15 15.54 335.41 21.655 ; 
            RECT 335.15 21.335 335.41 21.655 ; 
            RECT 343.73 15.54 343.99 21.655 ; 
            RECT 343.73 21.335 343.99 21.655 ; 
            RECT 347.29 15.54 347.55 23.695 ; 
            RECT 351.58 15.54 351.84 23.695 ; 
            RECT 353.64 15.54 353.9 22.855 ; 
            RECT 353.64 22.535 353.9 22.855 ; 
            RECT 354.93 13.955 355.19 20.15 ; 
            RECT 354.93 13.955 355.19 14.275 ; 
            RECT 356.22 15.54 356.48 22.855 ; 
            RECT 356.22 22.535 356.48 22.855 ; 
            RECT 357.51 13.955 357.77 20.15 ; 
            RECT 357.51 13.955 357.77 14.275 ; 
            RECT 358.8 15.54 359.06 22.855 ; 
            RECT 358.8 22.535 359.06 22.855 ; 
            RECT 360.09 13.955 360.35 20.15 ; 
            RECT 360.09 13.955 360.35 14.275 ; 
            RECT 361.38 15.54 361.64 22.855 ; 
            RECT 361.38 22.535 361.64 22.855 ; 
            RECT 362.67 13.955 362.93 20.15 ; 
            RECT 362.67 13.955 362.93 14.275 ; 
            RECT 363.96 15.54 364.22 22.855 ; 
            RECT 363.96 22.535 364.22 22.855 ; 
            RECT 365.25 13.955 365.51 20.15 ; 
            RECT 365.25 13.955 365.51 14.275 ; 
            RECT 366.54 15.54 366.8 22.855 ; 
            RECT 366.54 22.535 366.8 22.855 ; 
            RECT 367.83 13.955 368.09 20.15 ; 
            RECT 367.83 13.955 368.09 14.275 ; 
            RECT 369.12 15.54 369.38 22.855 ; 
            RECT 369.12 22.535 369.38 22.855 ; 
            RECT 370.41 13.955 370.67 20.15 ; 
            RECT 370.41 13.955 370.67 14.275 ; 
            RECT 371.7 15.54 371.96 22.855 ; 
            RECT 371.7 22.535 371.96 22.855 ; 
            RECT 372.99 13.955 373.25 20.15 ; 
            RECT 372.99 13.955 373.25 14.275 ; 
            RECT 374.28 15.54 374.54 22.855 ; 
            RECT 374.28 22.535 374.54 22.855 ; 
            RECT 375.57 13.955 375.83 20.15 ; 
            RECT 375.57 13.955 375.83 14.275 ; 
            RECT 376.86 15.54 377.12 22.855 ; 
            RECT 376.86 22.535 377.12 22.855 ; 
            RECT 378.15 13.955 378.41 20.15 ; 
            RECT 378.15 13.955 378.41 14.275 ; 
            RECT 379.44 15.54 379.7 22.855 ; 
            RECT 379.44 22.535 379.7 22.855 ; 
            RECT 380.73 13.955 380.99 20.15 ; 
            RECT 380.73 13.955 380.99 14.275 ; 
            RECT 382.02 15.54 382.28 22.855 ; 
            RECT 382.02 22.535 382.28 22.855 ; 
            RECT 383.31 13.955 383.57 20.15 ; 
            RECT 383.31 13.955 383.57 14.275 ; 
            RECT 384.6 15.54 384.86 22.855 ; 
            RECT 384.6 22.535 384.86 22.855 ; 
        LAYER met2 ;
            RECT 1.005 20.765 1.325 21.025 ; 
            RECT 385.115 22.565 385.435 22.825 ; 
            RECT 15.19 13.385 15.51 13.645 ; 
            RECT 27.33 13.985 27.65 14.245 ; 
            RECT 39.47 12.785 39.79 13.045 ; 
            RECT 51.61 13.385 51.93 13.645 ; 
            RECT 63.75 13.985 64.07 14.245 ; 
            RECT 75.89 13.385 76.21 13.645 ; 
            RECT 88.03 13.985 88.35 14.245 ; 
            RECT 100.17 13.385 100.49 13.645 ; 
            RECT 112.31 13.985 112.63 14.245 ; 
            RECT 124.45 12.785 124.77 13.045 ; 
            RECT 136.59 13.385 136.91 13.645 ; 
            RECT 148.73 13.985 149.05 14.245 ; 
            RECT 160.87 13.385 161.19 13.645 ; 
            RECT 173.01 13.985 173.33 14.245 ; 
            RECT 181.59 13.985 181.91 14.245 ; 
            RECT 193.73 13.385 194.05 13.645 ; 
            RECT 205.87 13.985 206.19 14.245 ; 
            RECT 218.01 13.385 218.33 13.645 ; 
            RECT 230.15 12.785 230.47 13.045 ; 
            RECT 242.29 13.985 242.61 14.245 ; 
            RECT 254.43 13.385 254.75 13.645 ; 
            RECT 266.57 13.985 266.89 14.245 ; 
            RECT 278.71 13.385 279.03 13.645 ; 
            RECT 290.85 13.985 291.17 14.245 ; 
            RECT 302.99 13.385 303.31 13.645 ; 
            RECT 315.13 12.785 315.45 13.045 ; 
            RECT 327.27 13.985 327.59 14.245 ; 
            RECT 339.41 13.385 339.73 13.645 ; 
            RECT 366.945 12.785 367.265 13.045 ; 
            RECT 375.525 12.785 375.845 13.045 ; 
            RECT 10.9 21.365 11.22 21.625 ; 
            RECT 19.48 21.365 19.8 21.625 ; 
            RECT 23.04 21.965 23.36 22.225 ; 
            RECT 31.62 21.965 31.94 22.225 ; 
            RECT 35.18 20.765 35.5 21.025 ; 
            RECT 43.76 20.765 44.08 21.025 ; 
            RECT 47.32 21.365 47.64 21.625 ; 
            RECT 55.9 21.365 56.22 21.625 ; 
            RECT 59.46 21.965 59.78 22.225 ; 
            RECT 68.04 21.965 68.36 22.225 ; 
            RECT 71.6 21.365 71.92 21.625 ; 
            RECT 80.18 21.365 80.5 21.625 ; 
            RECT 83.74 21.965 84.06 22.225 ; 
            RECT 92.32 21.965 92.64 22.225 ; 
            RECT 95.88 21.365 96.2 21.625 ; 
            RECT 104.46 21.365 104.78 21.625 ; 
            RECT 108.02 21.965 108.34 22.225 ; 
            RECT 116.6 21.965 116.92 22.225 ; 
            RECT 120.16 20.765 120.48 21.025 ; 
            RECT 128.74 20.765 129.06 21.025 ; 
            RECT 132.3 21.365 132.62 21.625 ; 
            RECT 140.88 21.365 141.2 21.625 ; 
            RECT 144.44 21.965 144.76 22.225 ; 
            RECT 153.02 21.965 153.34 22.225 ; 
            RECT 156.58 21.365 156.9 21.625 ; 
            RECT 165.16 21.365 165.48 21.625 ; 
            RECT 168.72 21.965 169.04 22.225 ; 
            RECT 177.3 21.965 177.62 22.225 ; 
            RECT 185.88 21.965 186.2 22.225 ; 
            RECT 189.44 21.365 189.76 21.625 ; 
            RECT 198.02 21.365 198.34 21.625 ; 
            RECT 201.58 21.965 201.9 22.225 ; 
            RECT 210.16 21.965 210.48 22.225 ; 
            RECT 213.72 21.365 214.04 21.625 ; 
            RECT 222.3 21.365 222.62 21.625 ; 
            RECT 225.86 20.765 226.18 21.025 ; 
            RECT 234.44 20.765 234.76 21.025 ; 
            RECT 238 21.965 238.32 22.225 ; 
            RECT 246.58 21.965 246.9 22.225 ; 
            RECT 250.14 21.365 250.46 21.625 ; 
            RECT 258.72 21.365 259.04 21.625 ; 
            RECT 262.28 21.965 262.6 22.225 ; 
            RECT 270.86 21.965 271.18 22.225 ; 
            RECT 274.42 21.365 274.74 21.625 ; 
            RECT 283 21.365 283.32 21.625 ; 
            RECT 286.56 21.965 286.88 22.225 ; 
            RECT 295.14 21.965 295.46 22.225 ; 
            RECT 298.7 21.365 299.02 21.625 ; 
            RECT 307.28 21.365 307.6 21.625 ; 
            RECT 310.84 20.765 311.16 21.025 ; 
            RECT 319.42 20.765 319.74 21.025 ; 
            RECT 322.98 21.965 323.3 22.225 ; 
            RECT 331.56 21.965 331.88 22.225 ; 
            RECT 335.12 21.365 335.44 21.625 ; 
            RECT 343.7 21.365 344.02 21.625 ; 
            RECT 353.61 22.565 353.93 22.825 ; 
            RECT 354.9 13.985 355.22 14.245 ; 
            RECT 356.19 22.565 356.51 22.825 ; 
            RECT 357.48 13.985 357.8 14.245 ; 
            RECT 358.77 22.565 359.09 22.825 ; 
            RECT 360.06 13.985 360.38 14.245 ; 
            RECT 361.35 22.565 361.67 22.825 ; 
            RECT 362.64 13.985 362.96 14.245 ; 
            RECT 363.93 22.565 364.25 22.825 ; 
            RECT 365.22 13.985 365.54 14.245 ; 
            RECT 366.51 22.565 366.83 22.825 ; 
            RECT 367.8 13.985 368.12 14.245 ; 
            RECT 369.09 22.565 369.41 22.825 ; 
            RECT 370.38 13.985 370.7 14.245 ; 
            RECT 371.67 22.565 371.99 22.825 ; 
            RECT 372.96 13.985 373.28 14.245 ; 
            RECT 374.25 22.565 374.57 22.825 ; 
            RECT 375.54 13.985 375.86 14.245 ; 
            RECT 376.83 22.565 377.15 22.825 ; 
            RECT 378.12 13.985 378.44 14.245 ; 
            RECT 379.41 22.565 379.73 22.825 ; 
            RECT 380.7 13.985 381.02 14.245 ; 
            RECT 381.99 22.565 382.31 22.825 ; 
            RECT 383.28 13.985 383.6 14.245 ; 
            RECT 384.57 22.565 384.89 22.825 ; 
            RECT 39.47 12.765 315.45 13.065 ; 
            RECT 354.9 12.765 383.6 14.265 ; 
    END 
END mirror_n_cascode 
END LIBRARY 

