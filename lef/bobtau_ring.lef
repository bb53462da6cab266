# bobtau_ring: abstract written by `bobtau layout` from designs/ring.yaml; do not edit, regenerate
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bobtau_ring
  CLASS BLOCK ;
  FOREIGN bobtau_ring ;
  ORIGIN 0.000 0.000 ;
  SIZE 36.410 BY 45.695 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 45.095 36.410 45.695 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 36.410 0.600 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 22.640 0.230 23.050 ;
    END
  END EN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.180 22.640 36.410 23.050 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT 2.075 5.435 34.335 5.625 ;
      RECT 2.075 5.625 2.265 12.445 ;
      RECT 2.765 5.625 2.935 11.255 ;
      RECT 9.725 5.625 9.895 11.255 ;
      RECT 16.685 5.625 16.855 11.255 ;
      RECT 23.645 5.625 23.815 6.755 ;
      RECT 24.755 5.625 24.925 6.755 ;
      RECT 25.865 5.625 26.035 6.755 ;
      RECT 31.935 5.625 32.105 7.135 ;
      RECT 33.045 5.625 33.215 7.385 ;
      RECT 34.145 5.625 34.335 12.635 ;
      RECT 30.825 6.125 30.995 7.135 ;
      RECT 33.475 6.375 33.645 7.725 ;
      RECT 24.075 6.425 24.245 7.095 ;
      RECT 25.185 6.425 25.355 7.095 ;
      RECT 30.145 6.425 30.315 7.095 ;
      RECT 31.255 6.465 31.425 7.475 ;
      RECT 32.365 6.465 32.535 7.475 ;
      RECT 9.045 6.505 9.215 11.595 ;
      RECT 16.005 6.505 16.175 11.595 ;
      RECT 22.965 6.505 23.135 11.595 ;
      RECT 23.780 7.290 24.110 7.470 ;
      RECT 24.890 7.290 25.220 7.470 ;
      RECT 27.925 7.290 28.255 7.470 ;
      RECT 30.960 7.670 31.290 7.850 ;
      RECT 32.070 7.670 32.400 7.850 ;
      RECT 33.180 7.920 33.510 8.100 ;
      RECT 5.825 11.790 6.155 11.970 ;
      RECT 12.785 11.790 13.115 11.970 ;
      RECT 19.745 11.790 20.075 11.970 ;
      RECT 2.075 12.445 34.145 12.635 ;
      RECT 8.510 18.025 16.860 18.215 ;
      RECT 8.510 18.215 8.700 29.610 ;
      RECT 16.670 18.215 16.860 29.610 ;
      RECT 8.700 18.805 9.640 20.965 ;
      RECT 10.210 18.805 10.560 20.965 ;
      RECT 11.130 18.805 11.480 20.965 ;
      RECT 12.050 18.805 12.400 20.965 ;
      RECT 12.970 18.805 13.320 20.965 ;
      RECT 13.890 18.805 14.240 20.965 ;
      RECT 14.810 18.805 15.160 20.965 ;
      RECT 15.730 18.805 16.670 20.965 ;
      RECT 8.700 26.215 9.640 28.375 ;
      RECT 10.210 26.215 10.560 28.375 ;
      RECT 11.130 26.215 11.480 28.375 ;
      RECT 12.050 26.215 12.400 28.375 ;
      RECT 12.970 26.215 13.320 28.375 ;
      RECT 13.890 26.215 14.240 28.375 ;
      RECT 14.810 26.215 15.160 28.375 ;
      RECT 15.730 26.215 16.670 28.375 ;
      RECT 8.510 29.610 16.860 29.800 ;
      RECT 12.720 35.260 23.635 35.465 ;
      RECT 12.720 35.465 12.890 39.685 ;
      RECT 13.830 35.465 14.000 39.685 ;
      RECT 14.940 35.465 15.110 39.685 ;
      RECT 16.050 35.465 16.220 36.575 ;
      RECT 17.160 35.465 17.330 36.195 ;
      RECT 18.270 35.465 18.440 36.955 ;
      RECT 20.230 35.465 20.400 36.575 ;
      RECT 21.340 35.465 21.510 36.575 ;
      RECT 22.450 35.465 22.620 37.835 ;
      RECT 22.880 35.805 23.050 38.175 ;
      RECT 17.590 35.865 17.760 36.535 ;
      RECT 16.480 35.905 16.650 36.915 ;
      RECT 20.660 35.905 20.830 36.915 ;
      RECT 21.770 35.905 21.940 36.915 ;
      RECT 19.550 35.945 19.720 37.295 ;
      RECT 13.150 35.955 13.320 40.025 ;
      RECT 14.260 35.955 14.430 40.025 ;
      RECT 15.370 35.955 15.540 40.025 ;
      RECT 17.295 36.730 17.625 36.910 ;
      RECT 16.185 37.110 16.515 37.290 ;
      RECT 20.365 37.110 20.695 37.290 ;
      RECT 21.475 37.110 21.805 37.290 ;
      RECT 18.830 37.490 19.160 37.670 ;
      RECT 22.585 38.370 22.915 38.550 ;
      RECT 12.855 40.220 13.185 40.400 ;
      RECT 13.965 40.220 14.295 40.400 ;
      RECT 15.075 40.220 15.405 40.400 ;
    LAYER met1 ;
      RECT 3.325 5.205 3.645 5.415 ;
      RECT 21.265 5.205 21.585 5.415 ;
      RECT 3.325 5.415 33.075 5.525 ;
      RECT 3.330 5.525 33.075 5.645 ;
      RECT 32.925 6.005 33.335 6.235 ;
      RECT 23.525 6.055 23.935 6.285 ;
      RECT 24.635 6.055 25.045 6.285 ;
      RECT 25.745 6.055 26.155 6.285 ;
      RECT 30.705 6.095 30.925 6.325 ;
      RECT 30.925 6.095 31.115 6.445 ;
      RECT 31.815 6.095 32.225 6.325 ;
      RECT 31.115 6.125 31.245 6.445 ;
      RECT 2.645 6.135 3.055 6.365 ;
      RECT 9.605 6.135 10.015 6.365 ;
      RECT 16.565 6.135 16.975 6.365 ;
      RECT 14.825 6.585 23.955 6.905 ;
      RECT 23.955 6.585 24.345 7.125 ;
      RECT 24.945 6.585 25.265 6.905 ;
      RECT 30.925 6.585 32.165 6.905 ;
      RECT 24.345 6.895 24.365 7.125 ;
      RECT 25.265 6.895 25.475 7.125 ;
      RECT 30.025 6.895 30.435 7.045 ;
      RECT 25.065 6.905 25.265 7.125 ;
      RECT 27.705 7.045 27.885 7.365 ;
      RECT 27.885 7.045 28.025 7.495 ;
      RECT 30.005 7.045 30.785 7.365 ;
      RECT 30.925 7.045 31.245 7.275 ;
      RECT 31.845 7.045 32.625 7.275 ;
      RECT 33.225 7.045 33.765 7.755 ;
      RECT 33.765 7.045 36.305 7.365 ;
      RECT 23.565 7.265 24.150 7.505 ;
      RECT 24.850 7.265 25.265 7.825 ;
      RECT 28.025 7.265 28.295 7.495 ;
      RECT 30.925 7.275 31.545 7.365 ;
      RECT 31.845 7.275 32.655 7.365 ;
      RECT 31.135 7.365 31.545 7.505 ;
      RECT 32.245 7.365 32.655 7.505 ;
      RECT 16.205 7.505 24.345 7.825 ;
      RECT 24.485 7.505 24.850 7.825 ;
      RECT 30.920 7.645 31.330 8.285 ;
      RECT 31.845 7.645 32.440 8.285 ;
      RECT 33.140 7.895 33.550 8.125 ;
      RECT 19.425 7.965 28.025 8.285 ;
      RECT 30.465 7.965 30.920 8.285 ;
      RECT 32.765 7.965 33.140 8.285 ;
      RECT 33.140 8.125 33.545 8.285 ;
      RECT 24.025 8.425 25.265 8.745 ;
      RECT 30.925 8.425 33.085 8.745 ;
      RECT 17.125 8.885 32.165 9.205 ;
      RECT 8.845 11.185 12.845 11.505 ;
      RECT 14.365 11.185 16.065 11.395 ;
      RECT 16.205 11.185 19.745 11.395 ;
      RECT 22.645 11.185 22.845 11.505 ;
      RECT 22.845 11.185 22.965 11.625 ;
      RECT 14.365 11.395 19.745 11.505 ;
      RECT 22.965 11.395 23.255 11.625 ;
      RECT 8.925 11.505 9.335 11.625 ;
      RECT 15.885 11.505 16.295 11.625 ;
      RECT 6.085 11.645 8.705 11.765 ;
      RECT 12.525 11.645 12.845 11.765 ;
      RECT 12.985 11.645 15.145 11.765 ;
      RECT 19.425 11.645 19.705 11.965 ;
      RECT 19.705 11.645 19.745 11.995 ;
      RECT 5.785 11.765 6.195 11.995 ;
      RECT 6.195 11.765 8.705 11.965 ;
      RECT 12.525 11.765 15.145 11.965 ;
      RECT 19.745 11.765 20.115 11.995 ;
      RECT 12.745 11.965 13.155 11.995 ;
      RECT 18.505 12.565 22.965 12.885 ;
      RECT 19.095 17.470 27.530 17.790 ;
      RECT 8.385 18.085 19.285 18.405 ;
      RECT 19.915 18.290 25.125 18.610 ;
      RECT 12.985 18.545 13.305 18.865 ;
      RECT 13.905 18.545 14.685 18.865 ;
      RECT 14.825 18.545 15.145 18.865 ;
      RECT 9.350 18.840 9.580 20.930 ;
      RECT 10.270 18.840 10.500 20.845 ;
      RECT 11.190 18.840 11.420 20.845 ;
      RECT 12.110 18.840 12.340 20.845 ;
      RECT 15.790 18.840 16.020 20.930 ;
      RECT 13.030 18.865 13.260 20.930 ;
      RECT 13.950 18.865 14.180 20.845 ;
      RECT 14.870 18.865 15.100 20.845 ;
      RECT 20.735 19.110 22.720 19.430 ;
      RECT 10.225 20.845 10.545 21.165 ;
      RECT 11.145 20.845 11.465 21.165 ;
      RECT 12.065 20.845 12.385 21.165 ;
      RECT 13.905 20.845 14.225 21.165 ;
      RECT 14.825 20.845 15.605 21.165 ;
      RECT 13.905 21.305 20.205 21.625 ;
      RECT 11.145 21.765 14.225 22.085 ;
      RECT 15.285 21.765 21.125 22.085 ;
      RECT 12.065 22.225 15.145 22.545 ;
      RECT 9.350 26.250 9.580 28.340 ;
      RECT 10.270 26.250 10.500 29.160 ;
      RECT 11.190 26.250 11.420 28.820 ;
      RECT 12.110 26.250 12.340 28.480 ;
      RECT 13.030 26.250 13.260 28.480 ;
      RECT 13.950 26.250 14.180 28.820 ;
      RECT 14.870 26.250 15.100 29.360 ;
      RECT 15.790 26.250 16.020 28.340 ;
      RECT 16.665 27.745 21.585 28.065 ;
      RECT 20.735 28.400 27.530 28.720 ;
      RECT 12.110 28.480 13.260 28.680 ;
      RECT 18.505 28.665 20.205 28.985 ;
      RECT 11.190 28.820 14.180 29.020 ;
      RECT 10.270 29.160 14.870 29.360 ;
      RECT 19.915 29.220 25.125 29.540 ;
      RECT 12.985 29.585 16.985 29.905 ;
      RECT 12.180 29.590 12.985 29.820 ;
      RECT 19.095 30.040 22.720 30.360 ;
      RECT 23.105 35.105 23.315 35.425 ;
      RECT 23.315 35.105 23.425 35.475 ;
      RECT 23.425 35.245 23.725 35.475 ;
      RECT 22.330 35.435 22.740 35.665 ;
      RECT 17.040 35.495 17.450 35.725 ;
      RECT 15.930 35.535 16.340 35.765 ;
      RECT 20.110 35.535 20.520 35.765 ;
      RECT 21.220 35.535 21.630 35.765 ;
      RECT 18.150 35.575 18.560 35.805 ;
      RECT 12.600 35.585 13.010 35.815 ;
      RECT 13.710 35.585 14.120 35.815 ;
      RECT 14.820 35.585 15.230 35.815 ;
      RECT 17.585 36.025 17.880 36.565 ;
      RECT 17.880 36.025 18.825 36.345 ;
      RECT 19.425 36.025 30.785 36.345 ;
      RECT 17.470 36.335 17.585 36.565 ;
      RECT 16.205 36.485 16.360 36.805 ;
      RECT 16.360 36.485 16.525 36.945 ;
      RECT 20.805 36.485 31.245 36.715 ;
      RECT 17.125 36.705 17.665 37.265 ;
      RECT 16.525 36.715 16.770 36.945 ;
      RECT 20.540 36.715 31.245 36.805 ;
      RECT 20.540 36.805 20.950 36.945 ;
      RECT 21.650 36.805 22.060 36.945 ;
      RECT 19.425 36.945 19.745 37.095 ;
      RECT 16.145 37.085 16.555 37.405 ;
      RECT 20.325 37.085 20.735 37.725 ;
      RECT 21.265 37.085 21.845 37.725 ;
      RECT 19.425 37.095 19.840 37.265 ;
      RECT 19.430 37.265 19.840 37.325 ;
      RECT 0.105 37.405 17.445 37.725 ;
      RECT 18.505 37.405 18.825 37.725 ;
      RECT 18.825 37.465 19.200 37.695 ;
      RECT 17.125 37.865 21.585 38.185 ;
      RECT 23.105 37.865 36.305 37.975 ;
      RECT 22.760 37.975 23.170 38.205 ;
      RECT 23.170 37.975 36.305 38.185 ;
      RECT 22.545 38.345 22.965 38.785 ;
      RECT 22.185 38.785 22.965 39.105 ;
      RECT 10.225 39.705 13.305 39.825 ;
      RECT 13.905 39.705 14.140 40.025 ;
      RECT 14.140 39.705 14.225 40.055 ;
      RECT 14.825 39.705 15.250 40.025 ;
      RECT 15.250 39.705 15.605 39.825 ;
      RECT 10.225 39.825 13.030 40.025 ;
      RECT 13.030 39.825 13.440 40.055 ;
      RECT 14.225 39.825 14.550 40.055 ;
      RECT 15.250 39.825 15.660 40.055 ;
      RECT 12.525 40.165 12.845 40.485 ;
      RECT 12.845 40.195 13.225 40.425 ;
      RECT 13.905 40.195 14.335 40.625 ;
      RECT 15.035 40.195 15.605 40.625 ;
      RECT 12.525 40.625 16.525 40.945 ;
    LAYER met2 ;
      RECT 3.325 0.145 3.645 5.525 ;
      RECT 21.265 5.205 21.585 22.085 ;
      RECT 30.925 6.125 31.245 6.905 ;
      RECT 14.825 6.585 15.145 18.865 ;
      RECT 24.945 6.585 25.265 8.745 ;
      RECT 31.845 6.585 32.165 7.365 ;
      RECT 27.705 7.045 28.025 8.285 ;
      RECT 30.465 7.045 30.785 36.345 ;
      RECT 30.925 7.045 31.245 36.805 ;
      RECT 35.985 7.045 36.305 22.640 ;
      RECT 16.205 7.505 16.525 40.945 ;
      RECT 24.025 7.505 24.345 8.745 ;
      RECT 24.485 7.505 24.805 9.205 ;
      RECT 19.425 7.965 19.745 11.965 ;
      RECT 31.845 7.965 32.165 9.205 ;
      RECT 32.765 7.965 33.085 8.745 ;
      RECT 17.125 8.885 17.445 38.185 ;
      RECT 12.525 11.185 12.845 11.965 ;
      RECT 14.365 11.185 14.685 18.865 ;
      RECT 22.645 11.185 22.965 12.885 ;
      RECT 8.385 11.645 8.705 18.405 ;
      RECT 18.505 12.565 18.825 18.405 ;
      RECT 19.095 17.470 19.415 30.360 ;
      RECT 27.210 17.470 27.530 19.730 ;
      RECT 12.985 18.085 13.305 18.865 ;
      RECT 18.965 18.085 19.095 18.405 ;
      RECT 19.915 18.290 20.235 29.540 ;
      RECT 24.805 18.290 25.125 19.730 ;
      RECT 20.735 19.110 21.055 28.720 ;
      RECT 22.400 19.110 22.720 19.730 ;
      RECT 22.375 19.730 22.745 20.100 ;
      RECT 24.780 19.730 25.150 20.100 ;
      RECT 27.185 19.730 27.555 20.100 ;
      RECT 10.225 20.845 10.545 40.025 ;
      RECT 11.145 20.845 11.465 22.085 ;
      RECT 12.065 20.845 12.385 22.545 ;
      RECT 13.905 20.845 14.225 21.625 ;
      RECT 15.285 20.845 15.605 22.085 ;
      RECT 19.885 21.305 19.915 21.625 ;
      RECT 13.905 21.765 14.225 40.025 ;
      RECT 21.055 21.765 21.125 22.085 ;
      RECT 21.585 21.930 21.725 25.900 ;
      RECT 21.355 22.085 21.585 25.445 ;
      RECT 14.825 22.225 15.145 40.025 ;
      RECT 35.985 22.640 36.180 38.185 ;
      RECT 0.230 22.685 0.425 37.725 ;
      RECT 0.105 23.050 0.230 37.725 ;
      RECT 36.180 23.050 36.305 38.185 ;
      RECT 21.265 25.445 21.585 28.065 ;
      RECT 22.375 27.730 22.745 28.100 ;
      RECT 24.780 27.730 25.150 28.100 ;
      RECT 27.185 27.730 27.555 28.100 ;
      RECT 16.665 27.745 16.985 29.905 ;
      RECT 22.400 28.100 22.720 30.360 ;
      RECT 24.805 28.100 25.125 29.540 ;
      RECT 27.210 28.100 27.530 28.720 ;
      RECT 18.505 28.665 18.825 37.725 ;
      RECT 19.885 28.665 19.915 28.985 ;
      RECT 23.105 35.105 23.425 45.545 ;
      RECT 19.425 36.025 19.745 37.265 ;
      RECT 20.345 36.025 20.665 37.725 ;
      RECT 22.185 36.485 22.505 39.105 ;
      RECT 21.265 37.405 21.585 38.185 ;
      RECT 12.525 40.165 12.845 40.945 ;
    LAYER met3 ;
      RECT 22.315 19.670 22.805 20.590 ;
      RECT 24.720 19.670 25.210 20.590 ;
      RECT 27.125 19.670 27.615 20.590 ;
      RECT 21.355 21.790 28.295 26.040 ;
      RECT 22.315 27.240 22.805 28.160 ;
      RECT 24.720 27.240 25.210 28.160 ;
      RECT 27.125 27.240 27.615 28.160 ;
    LAYER met4 ;
      RECT 22.315 20.100 22.805 21.930 ;
      RECT 24.720 20.100 25.210 21.930 ;
      RECT 27.125 20.100 27.615 21.930 ;
      RECT 21.780 21.930 23.345 23.495 ;
      RECT 24.185 21.930 25.750 23.495 ;
      RECT 26.590 21.930 28.155 23.495 ;
      RECT 21.780 24.335 23.345 25.900 ;
      RECT 24.185 24.335 25.750 25.900 ;
      RECT 26.590 24.335 28.155 25.900 ;
      RECT 22.315 25.900 22.805 27.730 ;
      RECT 24.720 25.900 25.210 27.730 ;
      RECT 27.125 25.900 27.615 27.730 ;
  END
END bobtau_ring

END LIBRARY
