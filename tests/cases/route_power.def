# route_power.def -- block supply straps and two grid nets for the power check tests
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN route_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 30000 ) ;
VIAS 1 ;
    - via5_1600_1600 + VIARULE M4M5_PR + CUTSIZE 800 800  + LAYERS met4 via4 met5  + CUTSPACING 800 800  + ENCLOSURE 400 190 310 400  ;
END VIAS
COMPONENTS 1 ;
    - block route_block + FIXED ( 10000 10000 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( block VDD ) + USE POWER
      + ROUTED met4 0 + SHAPE STRIPE ( 11000 15000 ) via5_1600_1600
      NEW met5 1600 + SHAPE STRIPE ( 5000 15000 ) ( 12000 15000 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED met4 1600 + SHAPE STRIPE ( 22000 5000 ) ( 22000 25000 ) ;
END SPECIALNETS
END DESIGN
