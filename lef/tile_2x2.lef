# tile_2x2.lef -- written by make views; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tile_2x2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN tile_2x2 ;
  SIZE 317.330 BY 49.360 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 2.000 49.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 315.330 0.000 317.330 49.360 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 11.1500 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 168.285 48.360 168.545 49.360 ;
    END
  END EN
  PIN VMEM_0
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 6.2500 ;
    ANTENNADIFFAREA 1.2825 ;
    PORT
      LAYER met2 ;
        RECT 143.245 0.000 143.505 1.000 ;
    END
  END VMEM_0
  PIN S0_0_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 91.705 0.000 91.965 1.000 ;
    END
  END S0_0_D1
  PIN S0_0_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 94.385 0.000 94.645 1.000 ;
    END
  END S0_0_D2
  PIN S0_0_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 97.065 0.000 97.325 1.000 ;
    END
  END S0_0_D3
  PIN S0_1_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 111.030 0.000 111.290 1.000 ;
    END
  END S0_1_D1
  PIN S0_1_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 113.710 0.000 113.970 1.000 ;
    END
  END S0_1_D2
  PIN S0_1_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 116.390 0.000 116.650 1.000 ;
    END
  END S0_1_D3
  PIN SPIKE_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    ANTENNADIFFAREA 0.4275 ;
    PORT
      LAYER met2 ;
        RECT 158.285 48.360 158.545 49.360 ;
    END
  END SPIKE_0
  PIN VMEM_1
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 6.2500 ;
    ANTENNADIFFAREA 1.2825 ;
    PORT
      LAYER met2 ;
        RECT 268.225 0.000 268.485 1.000 ;
    END
  END VMEM_1
  PIN S1_0_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 216.685 0.000 216.945 1.000 ;
    END
  END S1_0_D1
  PIN S1_0_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 219.365 0.000 219.625 1.000 ;
    END
  END S1_0_D2
  PIN S1_0_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 222.045 0.000 222.305 1.000 ;
    END
  END S1_0_D3
  PIN S1_1_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 236.010 0.000 236.270 1.000 ;
    END
  END S1_1_D1
  PIN S1_1_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 238.690 0.000 238.950 1.000 ;
    END
  END S1_1_D2
  PIN S1_1_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 241.370 0.000 241.630 1.000 ;
    END
  END S1_1_D3
  PIN SPIKE_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    ANTENNADIFFAREA 0.4275 ;
    PORT
      LAYER met2 ;
        RECT 283.265 48.360 283.525 49.360 ;
    END
  END SPIKE_1
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 317.330 49.360 ;
    LAYER met1 ;
      RECT 0.000 0.000 317.330 49.360 ;
    LAYER met2 ;
      RECT 0.000 0.000 91.425 1.280 ;
      RECT 92.245 0.000 94.105 1.280 ;
      RECT 94.925 0.000 96.785 1.280 ;
      RECT 97.605 0.000 110.750 1.280 ;
      RECT 111.570 0.000 113.430 1.280 ;
      RECT 114.250 0.000 116.110 1.280 ;
      RECT 116.930 0.000 142.965 1.280 ;
      RECT 143.785 0.000 216.405 1.280 ;
      RECT 217.225 0.000 219.085 1.280 ;
      RECT 219.905 0.000 221.765 1.280 ;
      RECT 222.585 0.000 235.730 1.280 ;
      RECT 236.550 0.000 238.410 1.280 ;
      RECT 239.230 0.000 241.090 1.280 ;
      RECT 241.910 0.000 267.945 1.280 ;
      RECT 268.765 0.000 283.805 48.080 ;
      RECT 283.805 0.000 317.330 49.360 ;
      RECT 91.705 1.000 91.965 1.280 ;
      RECT 94.385 1.000 94.645 1.280 ;
      RECT 97.065 1.000 97.325 1.280 ;
      RECT 111.030 1.000 111.290 1.280 ;
      RECT 113.710 1.000 113.970 1.280 ;
      RECT 116.390 1.000 116.650 1.280 ;
      RECT 143.245 1.000 143.505 1.280 ;
      RECT 216.685 1.000 216.945 1.280 ;
      RECT 219.365 1.000 219.625 1.280 ;
      RECT 222.045 1.000 222.305 1.280 ;
      RECT 236.010 1.000 236.270 1.280 ;
      RECT 238.690 1.000 238.950 1.280 ;
      RECT 241.370 1.000 241.630 1.280 ;
      RECT 268.225 1.000 268.485 1.280 ;
      RECT 0.000 1.280 268.765 48.080 ;
      RECT 0.000 48.080 158.005 49.360 ;
      RECT 158.285 48.080 158.545 48.360 ;
      RECT 158.825 48.080 168.005 49.360 ;
      RECT 168.285 48.080 168.545 48.360 ;
      RECT 168.825 48.080 282.985 49.360 ;
      RECT 283.265 48.080 283.525 48.360 ;
    LAYER met3 ;
      RECT 0.000 0.000 317.330 49.360 ;
    LAYER met4 ;
      RECT 2.400 0.000 314.930 49.360 ;
    LAYER met5 ;
      RECT 6.000 4.260 61.370 43.600 ;
      RECT 62.870 4.260 88.290 24.395 ;
      RECT 130.200 4.260 184.590 21.300 ;
      RECT 187.850 4.260 213.270 24.395 ;
      RECT 255.180 4.260 309.570 21.300 ;
  END
END tile_2x2

END LIBRARY
