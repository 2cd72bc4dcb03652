VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO cedar_pdffn_1
  CLASS CORE ;
  FOREIGN cedar_pdffn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 2.235 0.085 2.405 0.545 ;
        RECT 3.115 0.085 3.285 0.545 ;
        RECT 6.395 0.085 6.565 0.545 ;
        RECT 0.000 -0.085 7.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 7.360 2.805 ;
        RECT 0.945 2.070 1.115 2.635 ;
        RECT 3.115 1.830 3.285 2.635 ;
        RECT 6.395 2.050 6.565 2.635 ;
        RECT 0.515 0.845 0.845 1.015 ;
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
        RECT 0.610 1.075 0.750 2.480 ;
        RECT 0.565 0.785 0.795 1.075 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.360 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    ANTENNADIFFAREA 0.109200 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 0.935 ;
        RECT 0.595 0.535 0.765 0.630 ;
        RECT 1.065 0.535 1.425 0.765 ;
        RECT 0.595 0.365 1.425 0.535 ;
        RECT 0.595 0.300 0.765 0.365 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.144000 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.385 6.325 1.615 ;
        RECT 6.065 1.105 6.325 1.385 ;
        RECT 6.065 1.055 6.235 1.105 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.460000 ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 6.845 1.630 7.245 2.300 ;
        RECT 4.655 0.765 4.825 1.095 ;
        RECT 6.975 0.585 7.245 1.630 ;
        RECT 6.845 0.255 7.245 0.585 ;
      LAYER met1 ;
        RECT 4.625 0.785 4.855 1.075 ;
        RECT 4.670 0.570 4.810 0.785 ;
        RECT 7.015 0.570 7.305 0.615 ;
        RECT 4.670 0.430 7.305 0.570 ;
        RECT 7.015 0.385 7.305 0.430 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.175 1.410 0.345 2.380 ;
        RECT 1.715 1.750 1.885 2.400 ;
        RECT 0.515 1.580 1.885 1.750 ;
        RECT 2.235 1.615 2.405 2.300 ;
        RECT 0.175 1.240 1.545 1.410 ;
        RECT 1.715 1.250 1.885 1.580 ;
        RECT 0.175 0.295 0.345 1.240 ;
        RECT 1.715 1.080 3.150 1.250 ;
        RECT 1.715 0.280 1.885 1.080 ;
        RECT 3.410 0.885 3.580 1.165 ;
        RECT 2.235 0.715 3.580 0.885 ;
        RECT 2.655 0.300 2.825 0.715 ;
        RECT 3.750 0.280 3.920 2.400 ;
        RECT 4.270 0.280 4.440 1.685 ;
        RECT 5.040 0.885 5.210 2.420 ;
        RECT 5.380 1.535 5.710 1.705 ;
        RECT 6.635 1.250 6.805 1.330 ;
        RECT 5.380 1.055 5.710 1.225 ;
        RECT 6.495 1.000 6.805 1.250 ;
        RECT 6.495 0.885 6.665 1.000 ;
        RECT 5.040 0.715 6.665 0.885 ;
        RECT 5.040 0.300 5.210 0.715 ;
      LAYER met1 ;
        RECT 3.690 2.270 3.980 2.315 ;
        RECT 3.690 2.130 5.615 2.270 ;
        RECT 3.690 2.085 3.980 2.130 ;
        RECT 2.205 1.555 2.435 1.845 ;
        RECT 5.475 1.765 5.615 2.130 ;
        RECT 4.240 1.670 4.470 1.745 ;
        RECT 2.250 0.945 2.390 1.555 ;
        RECT 4.240 1.530 5.180 1.670 ;
        RECT 4.240 1.455 4.470 1.530 ;
        RECT 4.285 1.145 4.425 1.455 ;
        RECT 5.040 1.325 5.180 1.530 ;
        RECT 5.430 1.475 5.660 1.765 ;
        RECT 5.040 1.255 5.615 1.325 ;
        RECT 5.040 1.185 5.690 1.255 ;
        RECT 3.380 1.070 3.610 1.145 ;
        RECT 4.240 1.070 4.470 1.145 ;
        RECT 2.205 0.655 2.435 0.945 ;
        RECT 3.380 0.930 4.470 1.070 ;
        RECT 5.400 1.025 5.690 1.185 ;
        RECT 3.380 0.855 3.610 0.930 ;
        RECT 4.240 0.855 4.470 0.930 ;
  END
END cedar_pdffn_1
END LIBRARY
