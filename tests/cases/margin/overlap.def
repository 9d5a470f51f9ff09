# Test case for tests/margin.test: the second cell starts one grid step (0.005 um) inside the first
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN overlap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 2720 ) ;
COMPONENTS 4 ;
    - tap_0 scsparefab__tap_1 + PLACED ( 0 0 ) N ;
    - first scsparefab__li_left_085 + PLACED ( 460 0 ) N ;
    - second scsparefab__li_left_085 + PLACED ( 1375 0 ) N ;
    - tap_1 scsparefab__tap_1 + PLACED ( 2300 0 ) N ;
END COMPONENTS
END DESIGN
