# nbias abstract, written by goalbias build nbias (goalbias/blocks/nbias_layout.py)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nbias
  CLASS BLOCK ;
  FOREIGN nbias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 93.82 BY 53.065 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.255 26.715 1.685 27.215 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 26.285 0.555 26.785 ;
    END
  END VSS
  PIN isnk_zcd_st
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 78.865 0 79.165 0.6 ;
    END
  END isnk_zcd_st
  PIN isnk_zcd_dd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 80.265 0 80.565 0.6 ;
    END
  END isnk_zcd_dd
  PIN isnk_ilim_ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.075 0 40.375 0.6 ;
    END
  END isnk_ilim_ref
  PIN isnk_ilim_sns
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 79.565 0 79.865 0.6 ;
    END
  END isnk_ilim_sns
  PIN isrc_mppt
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.555 0 0.855 0.6 ;
    END
  END isrc_mppt
  PIN isrc_uvlo
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.255 0 1.555 0.6 ;
    END
  END isrc_uvlo
  PIN isrc_ldo_ea
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.955 0 2.255 0.6 ;
    END
  END isrc_ldo_ea
  PIN isrc_ldo_safe
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 38.675 0 38.975 0.6 ;
    END
  END isrc_ldo_safe
  OBS
    LAYER li1 ;
      POLYGON 0.125 52.94 0.125 0.555 0.555 0.555 0.555 52.51 93.265 52.51 93.265 0.555 0.555 0.555 0.125 0.555 0.125 0.125 93.695 0.125 93.695 52.94 ;
      RECT 43.555 50.945 75.835 51.115 ;
      RECT 88.56 48.795 89.47 50.955 ;
      RECT 87.44 48.795 88.35 50.955 ;
      RECT 86.32 48.795 87.23 50.955 ;
      RECT 89.68 48.795 90.59 50.955 ;
      RECT 80.16 48.795 80.51 50.955 ;
      RECT 80.72 48.795 81.63 50.955 ;
      RECT 85.2 48.795 86.11 50.955 ;
      RECT 81.84 48.795 82.75 50.955 ;
      RECT 84.08 48.795 84.99 50.955 ;
      RECT 82.96 48.795 83.87 50.955 ;
      RECT 90.8 48.795 91.15 50.955 ;
      RECT 42.52 39.475 42.69 50.685 ;
      RECT 76.7 39.475 76.87 50.675 ;
      RECT 59.61 39.475 59.78 50.675 ;
      RECT 3.46 43.415 35.74 43.585 ;
      RECT 36.605 35.695 36.775 43.165 ;
      RECT 19.515 35.695 19.685 43.165 ;
      RECT 2.425 35.695 2.595 43.165 ;
      RECT 42.745 39.035 76.645 39.205 ;
      RECT 76.7 33.15 76.87 38.59 ;
      RECT 42.52 33.15 42.69 38.58 ;
      RECT 59.61 33.15 59.78 38.58 ;
      RECT 2.65 35.275 36.55 35.445 ;
      RECT 76.7 27.38 76.87 32.82 ;
      RECT 42.52 27.38 42.69 32.81 ;
      RECT 59.61 27.38 59.78 32.81 ;
      RECT 42.745 26.94 76.645 27.11 ;
      RECT 36.48 8.135 36.81 8.54 ;
      RECT 27.86 8.135 28.19 8.54 ;
      POLYGON 37.48 4.39 37.48 8.97 27.19 8.97 27.19 8.54 37.05 8.54 37.05 4.82 27.62 4.82 27.62 8.54 27.19 8.54 27.19 4.39 ;
      RECT 25.485 8.08 25.815 8.485 ;
      POLYGON 26.485 1.255 26.485 8.915 14.195 8.915 14.195 8.485 26.055 8.485 26.055 1.685 14.625 1.685 14.625 8.485 14.195 8.485 14.195 1.255 ;
      RECT 14.865 8.08 15.195 8.485 ;
      RECT 28.585 8.135 36.085 8.305 ;
      RECT 15.585 8.08 25.095 8.25 ;
      RECT 28.36 7.485 28.53 7.875 ;
      RECT 15.365 7.43 15.535 7.82 ;
      RECT 36.14 6.715 36.31 7.815 ;
      RECT 25.145 6.66 25.315 7.76 ;
      RECT 28.36 5.945 28.53 7.105 ;
      RECT 15.365 5.89 15.535 6.99 ;
      RECT 36.14 5.175 36.31 6.275 ;
      RECT 25.145 5.12 25.315 6.22 ;
      RECT 28.36 5.175 28.53 5.565 ;
      RECT 15.365 4.35 15.535 5.45 ;
      RECT 25.145 3.58 25.315 4.68 ;
      POLYGON 79.12 48.795 79.95 48.795 79.95 50.955 79.12 50.955 79.12 51.435 78.69 51.435 78.69 1.2 92.62 1.2 92.62 51.865 78.69 51.865 78.69 51.435 92.19 51.435 92.19 50.955 91.36 50.955 91.36 48.795 92.19 48.795 92.19 4.27 91.36 4.27 91.36 2.11 92.19 2.11 92.19 1.63 79.12 1.63 79.12 2.11 79.95 2.11 79.95 4.27 79.12 4.27 ;
      RECT 90.24 2.11 91.15 4.27 ;
      RECT 82.4 2.11 83.31 4.27 ;
      RECT 80.16 2.11 81.07 4.27 ;
      RECT 81.28 2.11 82.19 4.27 ;
      RECT 84.64 2.11 85.55 4.27 ;
      RECT 85.76 2.11 86.67 4.27 ;
      RECT 89.12 2.11 90.03 4.27 ;
      RECT 88 2.11 88.91 4.27 ;
      RECT 86.88 2.11 87.79 4.27 ;
      RECT 83.52 2.11 84.43 4.27 ;
      RECT 15.365 2.81 15.535 3.91 ;
      RECT 25.145 2.04 25.315 3.14 ;
      RECT 15.365 2.04 15.535 2.43 ;
      POLYGON 1.255 44.25 1.255 43.82 1.925 43.82 1.925 43.415 2.255 43.415 2.255 43.82 36.945 43.82 36.945 43.415 37.275 43.415 37.275 43.82 37.515 43.82 37.515 35.04 1.685 35.04 1.685 43.82 1.255 43.82 1.255 10.105 1.685 10.105 1.685 34.61 36.945 34.61 36.945 34.205 37.275 34.205 37.275 34.61 37.515 34.61 37.515 10.105 1.685 10.105 1.255 10.105 1.255 9.675 37.945 9.675 37.945 44.25 ;
      RECT 1.925 34.205 2.255 34.61 ;
      RECT 3.46 34.205 35.74 34.375 ;
      RECT 36.605 26.485 36.775 33.955 ;
      RECT 2.425 26.485 2.595 33.955 ;
      RECT 19.515 18.715 19.685 33.955 ;
      RECT 36.605 18.715 36.775 26.185 ;
      RECT 2.425 18.715 2.595 26.185 ;
      RECT 2.65 18.295 36.55 18.465 ;
      RECT 36.605 10.39 36.775 17.86 ;
      RECT 19.515 10.39 19.685 17.86 ;
      RECT 2.425 10.39 2.595 17.86 ;
      POLYGON 41.35 51.78 41.35 51.35 42.02 51.35 42.02 50.945 42.35 50.945 42.35 51.35 77.04 51.35 77.04 50.945 77.37 50.945 77.37 51.35 77.61 51.35 77.61 26.705 41.78 26.705 41.78 51.35 41.35 51.35 41.35 1.63 41.78 1.63 41.78 26.275 42.02 26.275 42.02 25.87 42.35 25.87 42.35 26.275 77.04 26.275 77.04 25.87 77.37 25.87 77.37 26.275 77.61 26.275 77.61 1.63 41.78 1.63 41.35 1.63 41.35 1.2 78.04 1.2 78.04 51.78 ;
      RECT 43.555 25.87 75.835 26.04 ;
      RECT 42.52 20.17 42.69 25.61 ;
      RECT 59.61 20.17 59.78 25.6 ;
      RECT 76.7 20.17 76.87 25.6 ;
      RECT 42.745 19.64 76.645 19.9 ;
      RECT 76.7 13.845 76.87 19.285 ;
      RECT 42.52 13.845 42.69 19.275 ;
      RECT 59.61 13.845 59.78 19.275 ;
      RECT 42.52 2.305 42.69 13.515 ;
      RECT 76.7 2.305 76.87 13.505 ;
      RECT 59.61 2.305 59.78 13.505 ;
      RECT 42.745 1.865 43.345 2.035 ;
      POLYGON 1.2 8.86 1.2 1.63 1.63 1.63 1.63 8.43 12.49 8.43 12.49 8.025 12.82 8.025 12.82 8.43 13.06 8.43 13.06 1.63 1.63 1.63 1.2 1.63 1.2 1.2 13.49 1.2 13.49 8.86 ;
      RECT 1.87 8.025 2.2 8.43 ;
      RECT 2.59 8.025 12.1 8.195 ;
      RECT 2.37 7.375 2.54 7.765 ;
      RECT 12.15 6.605 12.32 7.705 ;
      RECT 2.37 5.835 2.54 6.935 ;
      RECT 12.15 5.065 12.32 6.165 ;
      RECT 2.37 4.295 2.54 5.395 ;
      RECT 12.15 3.525 12.32 4.625 ;
      RECT 2.37 2.755 2.54 3.855 ;
      RECT 12.15 1.985 12.32 3.085 ;
      RECT 2.37 1.985 2.54 2.375 ;
    LAYER met1 ;
      POLYGON 0.125 52.94 0.125 26.785 0.555 26.785 0.555 52.51 93.265 52.51 93.265 0.555 81.565 0.555 81.565 1.2 92.62 1.2 92.62 51.865 78.69 51.865 78.69 1.63 79.12 1.63 79.12 51.435 90.845 51.435 90.845 48.995 91.105 48.995 91.105 51.435 92.19 51.435 92.19 1.63 79.12 1.63 78.69 1.63 78.69 1.2 79.565 1.2 79.565 0.555 44.225 0.555 44.225 1.2 78.04 1.2 78.04 51.78 41.35 51.78 41.35 1.63 41.78 1.63 41.78 37.975 60.255 37.975 60.255 38.235 41.78 38.235 41.78 51.35 77.61 51.35 77.61 1.63 41.78 1.63 41.35 1.63 41.35 1.2 42.225 1.2 42.225 0.555 30.065 0.555 30.065 4.39 37.48 4.39 37.48 8.97 27.19 8.97 27.19 4.82 27.62 4.82 27.62 6.89 28.615 6.89 28.615 7.15 27.62 7.15 27.62 8.54 37.05 8.54 37.05 4.82 27.62 4.82 27.19 4.82 27.19 4.39 28.065 4.39 28.065 0.555 4.075 0.555 4.075 1.2 13.49 1.2 13.49 8.86 1.2 8.86 1.2 1.63 1.63 1.63 1.63 7.55 2.625 7.55 2.625 7.81 1.63 7.81 1.63 8.43 13.06 8.43 13.06 1.63 1.63 1.63 1.2 1.63 1.2 1.2 2.075 1.2 2.075 0.555 0.555 0.555 0.555 26.285 0.125 26.285 0.125 0.125 93.695 0.125 93.695 52.94 ;
      RECT 38.525 2.485 38.825 52.16 ;
      RECT 43.555 50.9 75.835 51.16 ;
      RECT 39.025 7.59 39.325 50.8 ;
      RECT 42.445 50.47 59.455 50.73 ;
      RECT 59.535 50.07 60.655 50.33 ;
      RECT 59.135 44.7 76.945 44.96 ;
      RECT 3.46 43.37 35.74 43.63 ;
      RECT 40.525 32.135 40.825 43.27 ;
      RECT 36.52 42.94 36.86 43.2 ;
      RECT 2.34 42.54 2.68 42.8 ;
      RECT 19.44 42.14 20.16 42.4 ;
      RECT 40.025 8.02 40.325 42.03 ;
      RECT 39.525 16.635 39.825 39.32 ;
      RECT 42.745 38.99 76.645 39.25 ;
      RECT 76.615 38.375 76.955 38.635 ;
      RECT 2.65 35.23 36.55 35.49 ;
      RECT 3.46 34.16 35.74 34.42 ;
      RECT 2.34 33.73 2.68 33.99 ;
      RECT 19.44 33.33 36.85 33.59 ;
      RECT 19.44 32.93 20.16 33.19 ;
      RECT 76.615 32.605 76.955 32.865 ;
      RECT 42.445 32.205 59.855 32.465 ;
      RECT 59.535 31.805 60.255 32.065 ;
      RECT 42.745 26.895 76.645 27.155 ;
      RECT 2.34 25.96 2.68 26.22 ;
      RECT 43.555 25.825 75.835 26.085 ;
      RECT 36.52 25.56 36.86 25.82 ;
      RECT 42.435 25.395 42.775 25.655 ;
      RECT 76.615 24.995 76.955 25.255 ;
      RECT 59.535 24.595 60.255 24.855 ;
      RECT 42.745 19.64 76.645 19.9 ;
      RECT 76.615 19.07 76.955 19.33 ;
      RECT 42.435 18.67 42.775 18.93 ;
      RECT 59.535 18.27 60.255 18.53 ;
      RECT 2.65 18.25 36.55 18.51 ;
      RECT 2.34 17.635 2.68 17.895 ;
      RECT 19.84 17.235 36.85 17.495 ;
      RECT 42.445 13.3 59.455 13.56 ;
      RECT 59.535 12.9 60.655 13.16 ;
      RECT 15.585 8.035 25.095 8.295 ;
      RECT 59.135 7.53 76.945 7.79 ;
      RECT 15.29 2.215 20.5 2.475 ;
      RECT 42.745 1.82 59.055 2.08 ;
      POLYGON 1.685 43.82 37.515 43.82 37.515 10.105 1.685 10.105 1.685 26.715 1.255 26.715 1.255 9.675 16.015 9.675 16.015 8.915 14.195 8.915 14.195 1.685 14.625 1.685 14.625 7.605 15.62 7.605 15.62 7.865 14.625 7.865 14.625 8.485 26.055 8.485 26.055 1.685 14.625 1.685 14.195 1.685 14.195 1.255 26.485 1.255 26.485 8.915 18.015 8.915 18.015 9.675 37.945 9.675 37.945 44.25 1.255 44.25 1.255 27.215 1.685 27.215 ;
      RECT 80.205 48.995 80.465 50.755 ;
      RECT 28.585 8.09 36.085 8.35 ;
      RECT 28.275 7.66 28.615 7.92 ;
      RECT 28.275 5.35 28.615 5.61 ;
      RECT 2.59 7.98 12.1 8.24 ;
      RECT 2.295 2.16 7.505 2.42 ;
    LAYER met2 ;
      POLYGON 38.515 52.09 38.515 51.83 76.655 51.83 76.655 38.345 76.915 38.345 76.915 52.09 ;
      POLYGON 80.15 51.32 80.205 51.32 80.205 50.395 80.465 50.395 80.465 51.32 80.52 51.32 80.52 51.69 80.15 51.69 ;
      POLYGON 60.68 51.32 60.68 51.69 60.31 51.69 60.31 51.32 60.365 51.32 60.365 12.87 60.625 12.87 60.625 51.32 ;
      RECT 59.565 25.795 59.825 51.19 ;
      RECT 59.165 7.5 59.425 50.76 ;
      RECT 39.015 50.47 42.855 50.73 ;
      RECT 21.83 43.85 22.2 44.22 ;
      RECT 23.83 43.85 24.2 44.22 ;
      RECT 17.83 43.85 18.2 44.22 ;
      RECT 25.83 43.85 26.2 44.22 ;
      RECT 27.83 43.85 28.2 44.22 ;
      RECT 15.83 43.85 16.2 44.22 ;
      RECT 29.83 43.85 30.2 44.22 ;
      RECT 31.83 43.85 32.2 44.22 ;
      RECT 13.83 43.85 14.2 44.22 ;
      RECT 33.83 43.85 34.2 44.22 ;
      RECT 19.87 17.205 20.13 44.195 ;
      RECT 19.47 33.3 19.73 43.66 ;
      RECT 36.53 42.94 40.835 43.2 ;
      POLYGON 0.89 42.54 2.71 42.54 2.71 42.8 0.89 42.8 0.89 42.855 0.52 42.855 0.52 42.8 0.505 42.8 0.505 42.54 0.52 42.54 0.52 42.485 0.89 42.485 ;
      POLYGON 36.98 41.7 40.335 41.7 40.335 41.96 36.98 41.96 36.98 42.015 36.61 42.015 36.61 41.645 36.98 41.645 ;
      RECT 58.765 1.79 59.025 39.28 ;
      RECT 39.515 38.99 43.08 39.25 ;
      RECT 59.965 18.24 60.225 38.265 ;
      RECT 19.07 18.22 19.33 35.52 ;
      RECT 36.215 35.23 38.835 35.49 ;
      POLYGON 1.59 33.73 2.71 33.73 2.71 33.99 1.59 33.99 1.59 34.045 1.22 34.045 1.22 33.99 1.205 33.99 1.205 33.73 1.22 33.73 1.22 33.675 1.59 33.675 ;
      RECT 36.515 33.33 39.335 33.59 ;
      POLYGON 79.2 32.605 79.215 32.605 79.215 32.865 79.2 32.865 79.2 32.92 78.83 32.92 78.83 32.865 76.585 32.865 76.585 32.605 78.83 32.605 78.83 32.55 79.2 32.55 ;
      RECT 40.515 32.205 42.78 32.465 ;
      POLYGON 2.29 25.96 2.71 25.96 2.71 26.22 2.29 26.22 2.29 26.275 1.92 26.275 1.92 26.22 1.905 26.22 1.905 25.96 1.92 25.96 1.92 25.905 2.29 25.905 ;
      POLYGON 39.01 25.56 39.025 25.56 39.025 25.82 39.01 25.82 39.01 25.875 38.64 25.875 38.64 25.82 36.49 25.82 36.49 25.56 38.64 25.56 38.64 25.505 39.01 25.505 ;
      POLYGON 40.41 25.395 42.805 25.395 42.805 25.655 40.41 25.655 40.41 25.71 40.04 25.71 40.04 25.655 40.025 25.655 40.025 25.395 40.04 25.395 40.04 25.34 40.41 25.34 ;
      POLYGON 79.9 24.995 79.915 24.995 79.915 25.255 79.9 25.255 79.9 25.31 79.53 25.31 79.53 25.255 76.585 25.255 76.585 24.995 79.53 24.995 79.53 24.94 79.9 24.94 ;
      POLYGON 80.6 19.07 80.615 19.07 80.615 19.33 80.6 19.33 80.6 19.385 80.23 19.385 80.23 19.33 76.585 19.33 76.585 19.07 80.23 19.07 80.23 19.015 80.6 19.015 ;
      RECT 40.015 18.67 42.765 18.93 ;
      POLYGON 7.215 8.27 7.215 8.17 2.64 8.17 2.64 16.705 39.835 16.705 39.835 16.965 2.64 16.965 2.64 17.925 2.38 17.925 2.38 16.965 2.35 16.965 2.35 16.705 2.38 16.705 2.38 7.91 7.215 7.91 7.215 2.13 7.475 2.13 7.475 8.27 ;
      RECT 35.75 8.09 40.335 8.35 ;
      POLYGON 20.47 2.555 38.835 2.555 38.835 2.815 20.47 2.815 20.47 8.325 20.21 8.325 20.21 2.815 20.18 2.815 20.18 2.555 20.21 2.555 20.21 2.185 20.47 2.185 ;
      RECT 28.285 7.66 39.335 7.92 ;
      RECT 28.285 5.35 38.835 5.61 ;
    LAYER met3 ;
      RECT 60.295 51.305 80.535 51.705 ;
      RECT 13.015 21.55 35.295 44.285 ;
      POLYGON 0.855 42.505 0.87 42.505 0.87 42.835 0.855 42.835 0.855 42.87 0.555 42.87 0.555 42.835 0.54 42.835 0.54 42.505 0.555 42.505 0.555 0.6 0.855 0.6 ;
      RECT 36.495 41.53 37.095 42.13 ;
      POLYGON 1.555 33.695 1.57 33.695 1.57 34.025 1.555 34.025 1.555 34.06 1.255 34.06 1.255 34.025 1.24 34.025 1.24 33.695 1.255 33.695 1.255 0.6 1.555 0.6 ;
      POLYGON 79.165 32.57 79.18 32.57 79.18 32.9 79.165 32.9 79.165 32.935 78.865 32.935 78.865 32.9 78.85 32.9 78.85 32.57 78.865 32.57 78.865 0.6 79.165 0.6 ;
      POLYGON 2.255 25.925 2.27 25.925 2.27 26.255 2.255 26.255 2.255 26.29 1.955 26.29 1.955 26.255 1.94 26.255 1.94 25.925 1.955 25.925 1.955 0.6 2.255 0.6 ;
      POLYGON 38.975 25.525 38.99 25.525 38.99 25.855 38.975 25.855 38.975 25.89 38.675 25.89 38.675 25.855 38.66 25.855 38.66 25.525 38.675 25.525 38.675 0.6 38.975 0.6 ;
      POLYGON 40.375 25.36 40.39 25.36 40.39 25.69 40.375 25.69 40.375 25.725 40.075 25.725 40.075 25.69 40.06 25.69 40.06 25.36 40.075 25.36 40.075 0.6 40.375 0.6 ;
      POLYGON 79.865 24.96 79.88 24.96 79.88 25.29 79.865 25.29 79.865 25.325 79.565 25.325 79.565 25.29 79.55 25.29 79.55 24.96 79.565 24.96 79.565 0.6 79.865 0.6 ;
      POLYGON 80.565 19.035 80.58 19.035 80.58 19.365 80.565 19.365 80.565 19.4 80.265 19.4 80.265 19.365 80.25 19.365 80.25 19.035 80.265 19.035 80.265 0.6 80.565 0.6 ;
    LAYER met4 ;
      POLYGON 34.92 41.53 37.095 41.53 37.095 42.13 34.92 42.13 34.92 43.455 13.39 43.455 13.39 21.925 34.92 21.925 ;
  END
END nbias

END LIBRARY
