# route_block.lef -- edge-pin block for the route check tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO route_block
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN route_block ;
  SIZE 20.000 BY 10.000 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 2.000 10.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 18.000 0.000 20.000 10.000 ;
    END
  END VSS
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    PORT
      LAYER met2 ;
        RECT 5.000 0.000 5.260 1.000 ;
    END
  END IN
  PIN VMEM
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 2.1375 ;
    PORT
      LAYER met2 ;
        RECT 15.000 0.000 15.260 1.000 ;
    END
  END VMEM
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4275 ;
    PORT
      LAYER met2 ;
        RECT 10.000 9.000 10.260 10.000 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      POLYGON 0.000 0.000 0.000 10.000 20.000 10.000 20.000 5.000 10.000 5.000 10.000 0.000 ;
      RECT 10.000 0.000 20.000 5.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.000 10.000 ;
    LAYER met2 ;
      RECT 0.000 0.000 4.700 10.000 ;
      RECT 4.700 1.300 5.560 10.000 ;
      RECT 5.560 0.000 9.700 10.000 ;
      RECT 9.700 0.000 10.560 8.700 ;
      RECT 10.560 0.000 14.700 10.000 ;
      RECT 14.700 1.300 15.560 10.000 ;
      RECT 15.560 0.000 20.000 10.000 ;
    LAYER met3 ;
      RECT 0.000 0.000 20.000 10.000 ;
    LAYER met4 ;
      RECT 2.300 0.000 17.700 10.000 ;
    LAYER met5 ;
      RECT 5.000 2.000 15.000 8.000 ;
  END
END route_block

END LIBRARY
