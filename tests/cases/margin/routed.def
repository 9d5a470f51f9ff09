# Test case for tests/margin.test: li1 0.19 um apart across a junction, with a pin, a via, a strap and a met2 wire
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN routed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 2720 ) ;
ROW ROW_0 unithd 0 0 N DO 6 BY 1 STEP 460 0 ;
TRACKS X 230 DO 6 STEP 460 LAYER met2 ;
VIAS 1 ;
    - via_strap + VIARULE M1M2_PR + CUTSIZE 150 150 + LAYERS met1 via met2 + CUTSPACING 170 170
      + ENCLOSURE 85 165 55 85 + ROWCOL 1 2 ;
END VIAS
COMPONENTS 4 ;
    - tap_0 scsparefab__tap_1 + PLACED ( 0 0 ) N ;
    - right_0 scsparefab__li_right_095 + PLACED ( 460 0 ) N ;
    - left_0 scsparefab__li_left_095 + PLACED ( 1380 0 ) N ;
    - tap_1 scsparefab__tap_1 + PLACED ( 2300 0 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -140 ) ( 70 140 )
        + PLACED ( 1380 140 ) N ;
END PINS
SPECIALNETS 1 ;
    - VPWR ( * VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 2720 ) ( 2760 2720 )
      NEW met2 0 + SHAPE STRIPE ( 1380 2720 ) via_strap ;
END SPECIALNETS
NETS 1 ;
    - A ( PIN A ) + USE SIGNAL
      + ROUTED met2 ( 1380 0 ) ( 1380 2400 ) ;
END NETS
END DESIGN
