# route_small.def -- block, buffer and four routed nets for the route check tests
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN route_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 30000 ) ;
COMPONENTS 2 ;
    - block route_block + FIXED ( 10000 10000 ) N ;
    - buffer route_buffer + PLACED ( 14000 4000 ) N ;
END COMPONENTS
PINS 3 ;
    - IN + NET IN + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -240 ) ( 70 240 )
        + PLACED ( 12000 240 ) N ;
    - OUT + NET OUT + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -240 ) ( 70 240 )
        + PLACED ( 20130 29760 ) N ;
    - VMEM + NET VMEM + DIRECTION INOUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -240 ) ( 70 240 )
        + PLACED ( 25130 240 ) N ;
END PINS
NETS 4 ;
    - IN ( PIN IN ) ( buffer A ) + USE SIGNAL
      + ROUTED met2 ( 12000 240 ) ( * 5350 )
      NEW met1 ( 12000 5350 ) ( 14250 * )
      NEW met1 ( 12000 5350 ) M1M2_PR
      NEW li1 ( 14250 5350 ) L1M1_PR ;
    - block_IN ( buffer X ) ( block IN ) + USE SIGNAL
      + ROUTED met2 ( 15130 5350 ) ( * 11000 0 )
      NEW met1 ( 15050 5350 ) ( 15130 * )
      NEW met1 ( 15130 5350 ) M1M2_PR
      NEW li1 ( 15050 5350 ) L1M1_PR ;
    - OUT ( PIN OUT ) ( block OUT ) + USE SIGNAL
      + ROUTED met2 ( 20130 20000 0 ) ( * 29760 ) ;
    - VMEM ( PIN VMEM ) ( block VMEM ) + USE SIGNAL
      + ROUTED met2 ( 25130 240 ) ( * 10000 0 ) ;
END NETS
END DESIGN
