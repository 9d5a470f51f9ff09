# Test case for tests/block.test: the tie component is not placed
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN row_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14720 2720 ) ;
ROW ROW_0 unithd 0 0 N DO 32 BY 1 STEP 460 0 ;
COMPONENTS 8 ;
    - tap scsparefab__tap_1 + PLACED ( 0 0 ) N ;
    - fill1 scsparefab__fill_1 + PLACED ( 460 0 ) N ;
    - fill2 scsparefab__fill_2 + PLACED ( 920 0 ) N ;
    - inv scsparefab__inv_2 + PLACED ( 1840 0 ) N ;
    - nand scsparefab__nand2_1 + PLACED ( 3680 0 ) N ;
    - tie scsparefab__tiehilo_1 ;
    - aoi scsparefab__aoi21_1 + PLACED ( 8740 0 ) N ;
    - decap scsparefab__decap_4 + PLACED ( 12420 0 ) N ;
END COMPONENTS
END DESIGN
