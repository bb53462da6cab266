# bobtau_cs_stage: abstract written by `bobtau layout` from designs/cs_stage.yaml; do not edit, regenerate
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bobtau_cs_stage
  CLASS BLOCK ;
  FOREIGN bobtau_cs_stage ;
  ORIGIN 0.000 0.015 ;
  SIZE 22.610 BY 16.865 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.195 2.695 1.605 2.925 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.585 2.325 1.995 2.555 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 5.875 1.050 6.105 3.140 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.805 0.805 1.215 1.035 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.235 0.235 2.565 0.425 ;
      RECT 5.035 0.235 6.945 0.425 ;
      RECT 0.235 0.425 0.425 3.375 ;
      RECT 0.925 0.425 1.095 2.185 ;
      RECT 2.375 0.425 2.565 3.375 ;
      RECT 5.035 0.425 5.225 16.425 ;
      RECT 6.755 0.425 6.945 16.425 ;
      RECT 5.815 1.015 6.165 3.175 ;
      RECT 1.705 1.175 1.875 2.525 ;
      RECT 1.235 2.720 1.565 2.900 ;
      RECT 0.235 3.375 2.565 3.565 ;
      RECT 5.815 13.675 6.165 15.835 ;
      RECT 5.035 16.425 6.945 16.615 ;
    LAYER met1 ;
      RECT 5.395 -0.015 5.715 0.215 ;
      RECT 6.315 -0.015 9.395 0.215 ;
      RECT 5.395 0.215 9.395 0.305 ;
      RECT 5.485 0.305 6.495 0.445 ;
      RECT 0.795 0.905 0.805 1.035 ;
      RECT 1.215 0.905 5.715 1.035 ;
      RECT 0.795 1.035 5.715 1.225 ;
      RECT 1.585 1.825 1.995 2.325 ;
      RECT 1.995 1.825 2.035 2.555 ;
      RECT 2.035 1.825 5.715 2.145 ;
      RECT 5.395 5.505 22.275 5.825 ;
      RECT 5.875 13.710 6.105 15.800 ;
      RECT 5.395 13.785 5.875 14.105 ;
      RECT 6.105 13.785 6.175 14.105 ;
    LAYER met2 ;
      RECT 5.395 -0.015 5.715 1.225 ;
      RECT 9.075 -0.015 9.395 0.305 ;
      RECT 9.395 0.000 20.405 0.305 ;
      RECT 9.235 0.305 20.405 0.370 ;
      RECT 5.395 1.825 5.715 14.105 ;
      RECT 21.955 5.505 22.275 6.285 ;
      RECT 22.275 5.740 22.610 6.110 ;
    LAYER met3 ;
      RECT 9.180 0.000 20.460 11.565 ;
      RECT 21.660 5.735 22.610 6.115 ;
    LAYER met4 ;
      RECT 9.320 0.425 20.320 11.425 ;
      RECT 20.320 5.680 22.095 6.170 ;
  END
END bobtau_cs_stage

END LIBRARY
