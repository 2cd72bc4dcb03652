VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO cedar_pdff_2
  CLASS CORE ;
  FOREIGN cedar_pdff_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.545 0.085 0.715 1.325 ;
        RECT 1.445 0.085 1.615 0.610 ;
        RECT 3.605 0.085 3.775 0.545 ;
        RECT 6.435 0.085 6.605 0.625 ;
        RECT 7.430 0.085 7.600 0.545 ;
        RECT 0.000 -0.085 8.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 8.280 2.805 ;
        RECT 2.685 2.110 2.855 2.635 ;
        RECT 3.605 2.110 3.775 2.635 ;
        RECT 6.435 2.175 6.605 2.635 ;
        RECT 7.430 2.175 7.600 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 8.280 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.470 2.910 ;
    END
  END VPB
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.222000 ;
    ANTENNADIFFAREA 0.260000 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.985 0.775 2.300 ;
        RECT 0.595 1.815 1.295 1.985 ;
        RECT 0.595 1.630 0.775 1.815 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.330 6.295 1.615 ;
        RECT 6.125 1.105 6.330 1.330 ;
        RECT 6.160 1.000 6.330 1.105 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445500 ;
    PORT
      LAYER li1 ;
        RECT 6.980 2.295 7.150 2.465 ;
        RECT 6.980 0.425 7.215 2.295 ;
        RECT 6.980 0.255 7.150 0.425 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.175 0.295 0.345 2.305 ;
        RECT 1.830 1.205 2.000 1.535 ;
        RECT 2.215 1.235 2.385 2.420 ;
        RECT 3.155 2.090 3.325 2.420 ;
        RECT 4.050 1.685 4.220 2.385 ;
        RECT 4.570 2.050 4.740 2.380 ;
        RECT 5.340 2.005 5.510 2.415 ;
        RECT 5.340 1.835 6.810 2.005 ;
        RECT 4.050 1.515 4.355 1.685 ;
        RECT 3.365 1.235 3.535 1.315 ;
        RECT 1.165 1.035 1.335 1.115 ;
        RECT 2.215 1.065 3.535 1.235 ;
        RECT 2.215 1.035 2.385 1.065 ;
        RECT 1.165 0.865 2.385 1.035 ;
        RECT 3.365 0.985 3.535 1.065 ;
        RECT 3.845 0.985 4.015 1.315 ;
        RECT 1.165 0.785 1.335 0.865 ;
        RECT 2.215 0.300 2.385 0.865 ;
        RECT 2.735 0.410 2.905 0.740 ;
        RECT 4.185 0.300 4.355 1.515 ;
        RECT 4.650 0.985 4.820 1.315 ;
        RECT 5.340 0.295 5.510 1.835 ;
        RECT 5.680 1.335 5.850 1.665 ;
        RECT 5.680 0.795 5.850 1.125 ;
        RECT 6.640 0.995 6.810 1.835 ;
        RECT 7.875 0.295 8.045 2.420 ;
      LAYER met1 ;
        RECT 3.095 2.270 3.385 2.315 ;
        RECT 4.510 2.270 4.800 2.315 ;
        RECT 2.750 2.130 5.835 2.270 ;
        RECT 0.115 1.440 0.405 1.485 ;
        RECT 1.770 1.440 2.060 1.485 ;
        RECT 0.115 1.300 2.060 1.440 ;
        RECT 0.115 1.255 0.405 1.300 ;
        RECT 1.770 1.255 2.060 1.300 ;
        RECT 2.750 0.690 2.890 2.130 ;
        RECT 3.095 2.085 3.385 2.130 ;
        RECT 3.860 1.295 4.000 2.130 ;
        RECT 4.510 2.085 4.800 2.130 ;
        RECT 4.155 1.670 4.385 1.745 ;
        RECT 4.155 1.530 5.510 1.670 ;
        RECT 5.695 1.645 5.835 2.130 ;
        RECT 4.155 1.455 4.385 1.530 ;
        RECT 3.815 1.005 4.045 1.295 ;
        RECT 4.620 1.005 4.850 1.295 ;
        RECT 5.370 1.030 5.510 1.530 ;
        RECT 5.650 1.355 5.880 1.645 ;
        RECT 5.650 1.030 5.880 1.105 ;
        RECT 2.675 0.460 2.965 0.690 ;
        RECT 4.665 0.570 4.805 1.005 ;
        RECT 5.370 0.890 5.880 1.030 ;
        RECT 5.650 0.815 5.880 0.890 ;
        RECT 7.815 0.570 8.105 0.615 ;
        RECT 4.665 0.430 8.105 0.570 ;
        RECT 7.815 0.385 8.105 0.430 ;
  END
END cedar_pdff_2
END LIBRARY
