# column_1x4.lef -- written by make views; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO column_1x4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN column_1x4 ;
  SIZE 229.740 BY 47.360 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 2.000 47.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 227.740 0.000 229.740 47.360 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.2000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 124.240 46.360 124.500 47.360 ;
    END
  END EN
  PIN VMEM
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 6.2500 ;
    ANTENNADIFFAREA 2.1375 ;
    PORT
      LAYER met2 ;
        RECT 161.940 0.000 162.200 1.000 ;
    END
  END VMEM
  PIN S0_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 91.705 0.000 91.965 1.000 ;
    END
  END S0_D1
  PIN S0_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 94.385 0.000 94.645 1.000 ;
    END
  END S0_D2
  PIN S0_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 97.065 0.000 97.325 1.000 ;
    END
  END S0_D3
  PIN S1_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 111.030 0.000 111.290 1.000 ;
    END
  END S1_D1
  PIN S1_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 113.710 0.000 113.970 1.000 ;
    END
  END S1_D2
  PIN S1_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 116.390 0.000 116.650 1.000 ;
    END
  END S1_D3
  PIN S2_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 130.355 0.000 130.615 1.000 ;
    END
  END S2_D1
  PIN S2_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 133.035 0.000 133.295 1.000 ;
    END
  END S2_D2
  PIN S2_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 135.715 0.000 135.975 1.000 ;
    END
  END S2_D3
  PIN S3_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 149.680 0.000 149.940 1.000 ;
    END
  END S3_D1
  PIN S3_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 152.360 0.000 152.620 1.000 ;
    END
  END S3_D2
  PIN S3_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 155.040 0.000 155.300 1.000 ;
    END
  END S3_D3
  PIN SPIKE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    ANTENNADIFFAREA 0.4275 ;
    PORT
      LAYER met2 ;
        RECT 195.175 46.360 195.435 47.360 ;
    END
  END SPIKE
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 229.740 47.360 ;
    LAYER met1 ;
      RECT 0.000 0.000 229.740 47.360 ;
    LAYER met2 ;
      RECT 0.000 0.000 91.425 1.280 ;
      RECT 92.245 0.000 94.105 1.280 ;
      RECT 94.925 0.000 96.785 1.280 ;
      RECT 97.605 0.000 110.750 1.280 ;
      RECT 111.570 0.000 113.430 1.280 ;
      RECT 114.250 0.000 116.110 1.280 ;
      RECT 116.930 0.000 130.075 1.280 ;
      RECT 130.895 0.000 132.755 1.280 ;
      RECT 133.575 0.000 135.435 1.280 ;
      RECT 136.255 0.000 149.400 1.280 ;
      RECT 150.220 0.000 152.080 1.280 ;
      RECT 152.900 0.000 154.760 1.280 ;
      RECT 155.580 0.000 161.660 1.280 ;
      RECT 162.480 0.000 195.715 46.080 ;
      RECT 195.715 0.000 229.740 47.360 ;
      RECT 91.705 1.000 91.965 1.280 ;
      RECT 94.385 1.000 94.645 1.280 ;
      RECT 97.065 1.000 97.325 1.280 ;
      RECT 111.030 1.000 111.290 1.280 ;
      RECT 113.710 1.000 113.970 1.280 ;
      RECT 116.390 1.000 116.650 1.280 ;
      RECT 130.355 1.000 130.615 1.280 ;
      RECT 133.035 1.000 133.295 1.280 ;
      RECT 135.715 1.000 135.975 1.280 ;
      RECT 149.680 1.000 149.940 1.280 ;
      RECT 152.360 1.000 152.620 1.280 ;
      RECT 155.040 1.000 155.300 1.280 ;
      RECT 161.940 1.000 162.200 1.280 ;
      RECT 0.000 1.280 162.480 46.080 ;
      RECT 0.000 46.080 123.960 47.360 ;
      RECT 124.240 46.080 124.500 46.360 ;
      RECT 124.780 46.080 194.895 47.360 ;
      RECT 195.175 46.080 195.435 46.360 ;
    LAYER met3 ;
      RECT 0.000 0.000 229.740 47.360 ;
    LAYER met4 ;
      RECT 2.400 0.000 227.340 47.360 ;
    LAYER met5 ;
      RECT 6.000 3.260 61.370 42.600 ;
      RECT 62.870 3.260 88.290 23.395 ;
      RECT 167.090 3.260 221.480 20.300 ;
  END
END column_1x4

END LIBRARY
