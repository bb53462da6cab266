# bobtau_ring: abstract written by `bobtau layout` from designs/ring.yaml; do not edit, regenerate
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bobtau_ring
  CLASS BLOCK ;
  FOREIGN bobtau_ring ;
  ORIGIN 0.000 0.000 ;
  SIZE 36.410 BY 50.625 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 50.025 36.410 50.625 ;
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
        RECT 0.000 25.105 0.230 25.515 ;
    END
  END EN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.180 25.105 36.410 25.515 ;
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
      RECT 4.830 21.365 13.180 21.555 ;
      RECT 4.830 21.555 5.020 31.200 ;
      RECT 12.990 21.555 13.180 31.200 ;
      RECT 5.020 22.145 5.960 24.305 ;
      RECT 6.530 22.145 6.880 24.305 ;
      RECT 7.450 22.145 7.800 24.305 ;
      RECT 8.370 22.145 8.720 24.305 ;
      RECT 9.290 22.145 9.640 24.305 ;
      RECT 10.210 22.145 10.560 24.305 ;
      RECT 11.130 22.145 11.480 24.305 ;
      RECT 12.050 22.145 12.990 24.305 ;
      RECT 5.020 27.805 5.960 29.965 ;
      RECT 6.530 27.805 6.880 29.965 ;
      RECT 7.450 27.805 7.800 29.965 ;
      RECT 8.370 27.805 8.720 29.965 ;
      RECT 9.290 27.805 9.640 29.965 ;
      RECT 10.210 27.805 10.560 29.965 ;
      RECT 11.130 27.805 11.480 29.965 ;
      RECT 12.050 27.805 12.990 29.965 ;
      RECT 4.830 31.200 13.180 31.390 ;
      RECT 12.720 40.190 23.635 40.395 ;
      RECT 12.720 40.395 12.890 44.615 ;
      RECT 13.830 40.395 14.000 44.615 ;
      RECT 14.940 40.395 15.110 44.615 ;
      RECT 16.050 40.395 16.220 41.505 ;
      RECT 17.160 40.395 17.330 41.125 ;
      RECT 18.270 40.395 18.440 41.885 ;
      RECT 20.230 40.395 20.400 41.505 ;
      RECT 21.340 40.395 21.510 41.505 ;
      RECT 22.450 40.395 22.620 42.765 ;
      RECT 22.880 40.735 23.050 43.105 ;
      RECT 17.590 40.795 17.760 41.465 ;
      RECT 16.480 40.835 16.650 41.845 ;
      RECT 20.660 40.835 20.830 41.845 ;
      RECT 21.770 40.835 21.940 41.845 ;
      RECT 19.550 40.875 19.720 42.225 ;
      RECT 13.150 40.885 13.320 44.955 ;
      RECT 14.260 40.885 14.430 44.955 ;
      RECT 15.370 40.885 15.540 44.955 ;
      RECT 17.295 41.660 17.625 41.840 ;
      RECT 16.185 42.040 16.515 42.220 ;
      RECT 20.365 42.040 20.695 42.220 ;
      RECT 21.475 42.040 21.805 42.220 ;
      RECT 18.830 42.420 19.160 42.600 ;
      RECT 22.585 43.300 22.915 43.480 ;
      RECT 12.855 45.150 13.185 45.330 ;
      RECT 13.965 45.150 14.295 45.330 ;
      RECT 15.075 45.150 15.405 45.330 ;
    LAYER met1 ;
      RECT 3.325 0.600 3.645 0.860 ;
      RECT 30.925 4.680 32.165 5.000 ;
      RECT 3.325 5.140 3.645 5.460 ;
      RECT 3.645 5.415 33.075 5.460 ;
      RECT 3.330 5.460 33.075 5.645 ;
      RECT 17.585 5.645 17.905 5.920 ;
      RECT 32.925 6.005 33.335 6.235 ;
      RECT 23.525 6.055 23.935 6.285 ;
      RECT 24.635 6.055 25.045 6.285 ;
      RECT 25.745 6.055 26.155 6.285 ;
      RECT 30.925 6.060 31.245 6.380 ;
      RECT 30.705 6.095 30.925 6.325 ;
      RECT 31.815 6.095 32.225 6.325 ;
      RECT 2.645 6.135 3.055 6.365 ;
      RECT 9.605 6.135 10.015 6.365 ;
      RECT 16.565 6.135 16.975 6.365 ;
      RECT 14.365 6.520 23.955 6.840 ;
      RECT 23.955 6.520 24.365 7.125 ;
      RECT 31.385 6.520 33.085 6.840 ;
      RECT 25.065 6.895 25.475 7.125 ;
      RECT 30.025 6.895 30.435 6.980 ;
      RECT 25.475 6.980 25.725 7.125 ;
      RECT 30.005 6.980 30.785 7.300 ;
      RECT 31.385 6.980 31.545 7.505 ;
      RECT 31.545 6.980 31.705 7.300 ;
      RECT 31.845 6.980 32.245 7.300 ;
      RECT 32.245 6.980 32.625 7.275 ;
      RECT 33.225 6.980 33.765 7.755 ;
      RECT 33.765 6.980 36.305 7.300 ;
      RECT 25.405 7.125 25.725 7.300 ;
      RECT 23.740 7.265 24.150 7.440 ;
      RECT 24.850 7.265 25.260 7.440 ;
      RECT 27.885 7.265 28.295 7.440 ;
      RECT 31.135 7.275 31.385 7.505 ;
      RECT 32.245 7.275 32.655 7.505 ;
      RECT 23.565 7.440 24.150 7.495 ;
      RECT 24.485 7.440 25.265 7.760 ;
      RECT 27.705 7.440 28.295 7.495 ;
      RECT 23.565 7.495 23.885 7.760 ;
      RECT 27.705 7.495 28.025 7.760 ;
      RECT 30.920 7.645 31.330 7.900 ;
      RECT 31.845 7.645 32.440 8.220 ;
      RECT 33.140 7.895 33.550 8.125 ;
      RECT 22.185 7.900 28.025 8.220 ;
      RECT 30.465 7.900 31.705 8.220 ;
      RECT 32.765 7.900 33.140 8.220 ;
      RECT 33.140 8.125 33.545 8.220 ;
      RECT 23.565 8.360 25.725 8.680 ;
      RECT 31.385 8.360 32.625 8.680 ;
      RECT 0.105 8.820 32.165 9.140 ;
      RECT 8.925 11.395 9.335 11.580 ;
      RECT 15.885 11.395 16.295 11.580 ;
      RECT 22.845 11.395 23.255 11.580 ;
      RECT 6.085 11.580 8.705 11.765 ;
      RECT 8.845 11.580 12.845 11.765 ;
      RECT 12.985 11.580 13.155 11.995 ;
      RECT 13.155 11.580 14.685 11.900 ;
      RECT 14.825 11.580 19.745 11.765 ;
      RECT 19.885 11.580 20.115 11.995 ;
      RECT 20.115 11.580 22.505 11.900 ;
      RECT 22.645 11.580 23.425 11.900 ;
      RECT 5.785 11.765 6.195 11.995 ;
      RECT 6.195 11.765 8.705 11.900 ;
      RECT 8.845 11.765 12.745 11.900 ;
      RECT 12.745 11.765 12.985 11.995 ;
      RECT 14.825 11.765 19.705 11.900 ;
      RECT 19.705 11.765 19.885 11.995 ;
      RECT 8.385 12.500 22.965 12.820 ;
      RECT 15.415 17.470 30.015 17.790 ;
      RECT 16.235 18.290 25.145 18.610 ;
      RECT 14.825 18.940 16.525 19.260 ;
      RECT 17.055 19.110 20.275 19.430 ;
      RECT 11.145 19.860 17.445 20.180 ;
      RECT 14.825 20.320 23.885 20.640 ;
      RECT 9.305 21.240 15.605 21.560 ;
      RECT 8.385 21.700 9.625 22.020 ;
      RECT 10.225 21.700 16.525 22.020 ;
      RECT 9.305 22.160 9.625 22.480 ;
      RECT 10.225 22.160 10.545 22.480 ;
      RECT 11.145 22.160 11.465 22.480 ;
      RECT 5.670 22.180 5.900 24.270 ;
      RECT 6.590 22.180 6.820 24.000 ;
      RECT 7.510 22.180 7.740 24.000 ;
      RECT 8.430 22.180 8.660 24.000 ;
      RECT 12.110 22.180 12.340 24.270 ;
      RECT 9.350 22.480 9.580 24.270 ;
      RECT 10.270 22.480 10.500 24.270 ;
      RECT 11.190 22.480 11.420 24.270 ;
      RECT 6.545 24.000 6.865 24.320 ;
      RECT 7.465 24.000 7.785 24.320 ;
      RECT 8.385 24.000 8.705 24.320 ;
      RECT 7.465 24.460 14.225 24.780 ;
      RECT 5.670 27.840 5.900 29.930 ;
      RECT 6.590 27.840 6.820 30.750 ;
      RECT 7.510 27.840 7.740 30.410 ;
      RECT 8.430 27.840 8.660 30.070 ;
      RECT 9.350 27.840 9.580 30.070 ;
      RECT 10.270 27.840 10.500 30.410 ;
      RECT 11.190 27.840 11.420 30.950 ;
      RECT 12.110 27.840 12.340 29.930 ;
      RECT 8.430 30.070 9.580 30.270 ;
      RECT 7.510 30.410 10.500 30.610 ;
      RECT 6.590 30.750 11.190 30.950 ;
      RECT 8.500 31.180 9.305 31.410 ;
      RECT 9.305 31.180 9.510 31.680 ;
      RECT 9.510 31.360 17.905 31.680 ;
      RECT 20.805 31.360 32.625 31.680 ;
      RECT 16.205 32.740 17.905 33.060 ;
      RECT 17.055 33.330 30.015 33.650 ;
      RECT 16.235 34.150 25.145 34.470 ;
      RECT 15.415 34.970 20.275 35.290 ;
      RECT 23.105 40.100 23.425 40.420 ;
      RECT 23.425 40.175 23.725 40.405 ;
      RECT 22.330 40.365 22.740 40.595 ;
      RECT 17.040 40.425 17.450 40.655 ;
      RECT 15.930 40.465 16.340 40.695 ;
      RECT 20.110 40.465 20.520 40.695 ;
      RECT 21.220 40.465 21.630 40.695 ;
      RECT 18.150 40.505 18.560 40.735 ;
      RECT 12.600 40.515 13.010 40.745 ;
      RECT 13.710 40.515 14.120 40.745 ;
      RECT 14.820 40.515 15.230 40.745 ;
      RECT 17.585 41.020 17.880 41.495 ;
      RECT 17.880 41.020 18.825 41.340 ;
      RECT 17.470 41.265 17.585 41.495 ;
      RECT 14.825 41.480 16.525 41.645 ;
      RECT 20.805 41.480 33.085 41.645 ;
      RECT 17.125 41.635 17.665 42.260 ;
      RECT 14.825 41.645 16.360 41.800 ;
      RECT 16.360 41.645 16.770 41.875 ;
      RECT 20.540 41.645 33.085 41.800 ;
      RECT 20.540 41.800 20.950 41.875 ;
      RECT 21.650 41.800 22.060 41.875 ;
      RECT 8.385 41.940 15.145 42.260 ;
      RECT 19.425 41.940 19.745 42.260 ;
      RECT 16.145 42.015 16.555 42.400 ;
      RECT 20.325 42.015 20.735 42.400 ;
      RECT 21.265 42.015 21.845 42.720 ;
      RECT 19.745 42.025 19.840 42.255 ;
      RECT 18.790 42.395 18.825 42.720 ;
      RECT 18.825 42.395 19.200 42.625 ;
      RECT 0.105 42.400 17.445 42.720 ;
      RECT 18.505 42.400 18.790 42.720 ;
      RECT 19.425 42.400 21.125 42.720 ;
      RECT 17.125 42.860 21.585 43.180 ;
      RECT 23.105 42.860 36.305 43.180 ;
      RECT 22.760 42.905 23.105 43.135 ;
      RECT 22.545 43.275 22.955 43.320 ;
      RECT 22.185 43.320 22.965 43.640 ;
      RECT 6.545 44.240 12.985 44.560 ;
      RECT 12.985 44.240 13.440 44.985 ;
      RECT 13.905 44.240 14.685 44.560 ;
      RECT 14.825 44.240 15.660 44.560 ;
      RECT 14.140 44.560 14.685 44.985 ;
      RECT 15.250 44.560 15.660 44.985 ;
      RECT 12.815 45.125 13.225 45.160 ;
      RECT 13.925 45.125 14.335 45.160 ;
      RECT 15.035 45.125 15.285 45.355 ;
      RECT 15.285 45.125 15.445 45.480 ;
      RECT 12.815 45.160 15.035 45.355 ;
      RECT 15.445 45.160 16.525 45.480 ;
      RECT 12.985 45.355 15.145 45.480 ;
      RECT 23.105 49.760 23.425 50.025 ;
    LAYER met2 ;
      RECT 3.325 0.540 3.645 5.460 ;
      RECT 30.925 4.680 31.245 6.380 ;
      RECT 31.845 4.680 32.165 7.300 ;
      RECT 17.585 5.600 17.905 22.020 ;
      RECT 14.365 6.520 14.685 11.900 ;
      RECT 31.385 6.520 31.705 7.300 ;
      RECT 32.765 6.520 33.085 41.800 ;
      RECT 25.405 6.980 25.725 8.680 ;
      RECT 30.465 6.980 30.785 8.220 ;
      RECT 35.985 6.980 36.180 25.240 ;
      RECT 36.180 6.980 36.305 25.105 ;
      RECT 23.565 7.440 23.885 20.640 ;
      RECT 24.485 7.440 24.805 9.140 ;
      RECT 27.705 7.440 28.025 8.220 ;
      RECT 22.185 7.900 22.505 11.900 ;
      RECT 31.385 7.900 31.705 8.680 ;
      RECT 31.845 7.900 32.165 9.140 ;
      RECT 32.305 8.360 32.625 31.680 ;
      RECT 0.105 8.820 0.230 25.105 ;
      RECT 0.230 8.820 0.425 25.240 ;
      RECT 8.385 11.580 8.705 22.020 ;
      RECT 11.145 11.580 11.465 22.480 ;
      RECT 14.825 11.580 15.145 19.260 ;
      RECT 22.645 11.580 22.965 12.820 ;
      RECT 15.415 17.470 15.735 35.290 ;
      RECT 29.695 17.470 30.015 19.730 ;
      RECT 16.235 18.290 16.555 34.470 ;
      RECT 24.825 18.290 25.145 19.730 ;
      RECT 16.205 18.940 16.235 19.260 ;
      RECT 17.055 19.110 17.375 33.650 ;
      RECT 19.955 19.110 20.275 19.730 ;
      RECT 19.930 19.730 20.300 20.100 ;
      RECT 24.800 19.730 25.170 20.100 ;
      RECT 29.670 19.730 30.040 20.100 ;
      RECT 17.375 19.860 17.445 20.180 ;
      RECT 14.825 20.320 15.145 41.800 ;
      RECT 9.305 21.240 9.625 22.480 ;
      RECT 15.285 21.240 15.415 21.560 ;
      RECT 10.225 21.700 10.545 22.480 ;
      RECT 16.205 21.700 16.235 22.020 ;
      RECT 17.905 21.995 18.045 30.765 ;
      RECT 17.675 22.020 17.905 30.440 ;
      RECT 6.545 24.000 6.865 44.560 ;
      RECT 7.465 24.000 7.785 24.780 ;
      RECT 8.385 24.000 8.705 42.260 ;
      RECT 13.905 24.460 14.225 44.560 ;
      RECT 0.230 25.380 0.425 42.720 ;
      RECT 35.985 25.380 36.180 43.180 ;
      RECT 0.105 25.515 0.230 42.720 ;
      RECT 36.180 25.515 36.305 43.180 ;
      RECT 17.585 30.440 17.905 31.680 ;
      RECT 20.805 31.360 21.125 42.720 ;
      RECT 19.930 32.660 20.300 33.030 ;
      RECT 24.800 32.660 25.170 33.030 ;
      RECT 29.670 32.660 30.040 33.030 ;
      RECT 16.205 32.740 16.235 33.060 ;
      RECT 17.585 32.740 17.905 41.340 ;
      RECT 19.955 33.030 20.275 35.290 ;
      RECT 24.825 33.030 25.145 34.470 ;
      RECT 29.695 33.030 30.015 33.650 ;
      RECT 23.105 40.100 23.425 50.080 ;
      RECT 18.505 41.020 18.825 42.720 ;
      RECT 16.205 41.480 16.525 45.480 ;
      RECT 22.185 41.480 22.505 43.640 ;
      RECT 14.825 41.940 15.145 44.560 ;
      RECT 17.125 41.940 17.445 43.180 ;
      RECT 19.425 41.940 19.745 42.720 ;
      RECT 21.265 42.400 21.585 43.180 ;
    LAYER met3 ;
      RECT 19.870 19.670 20.360 20.590 ;
      RECT 24.740 19.670 25.230 20.590 ;
      RECT 29.610 19.670 30.100 20.590 ;
      RECT 17.675 21.790 32.010 30.970 ;
      RECT 19.870 32.170 20.360 33.090 ;
      RECT 24.740 32.170 25.230 33.090 ;
      RECT 29.610 32.170 30.100 33.090 ;
    LAYER met4 ;
      RECT 19.870 20.100 20.360 21.930 ;
      RECT 24.740 20.100 25.230 21.930 ;
      RECT 29.610 20.100 30.100 21.930 ;
      RECT 18.100 21.930 22.130 25.960 ;
      RECT 22.970 21.930 27.000 25.960 ;
      RECT 27.840 21.930 31.870 25.960 ;
      RECT 18.100 26.800 22.130 30.830 ;
      RECT 22.970 26.800 27.000 30.830 ;
      RECT 27.840 26.800 31.870 30.830 ;
      RECT 19.870 30.830 20.360 32.660 ;
      RECT 24.740 30.830 25.230 32.660 ;
      RECT 29.610 30.830 30.100 32.660 ;
  END
END bobtau_ring

END LIBRARY
