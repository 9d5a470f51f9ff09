# Test case for tests/margin.test: li1 0.17 um apart across a junction in an N row and in an FS row
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN junction ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 5440 ) ;
ROW ROW_0 unithd 0 0 N DO 6 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 6 BY 1 STEP 460 0 ;
COMPONENTS 8 ;
    - tap_0 scsparefab__tap_1 + PLACED ( 0 0 ) N ;
    - right_0 scsparefab__li_right_085 + PLACED ( 460 0 ) N ;
    - left_0 scsparefab__li_left_085 + PLACED ( 1380 0 ) N ;
    - tap_1 scsparefab__tap_1 + PLACED ( 2300 0 ) N ;
    - tap_2 scsparefab__tap_1 + PLACED ( 0 2720 ) FS ;
    - turned_1 scsparefab__li_left_085 + PLACED ( 460 2720 ) S ;
    - left_1 scsparefab__li_left_085 + PLACED ( 1380 2720 ) FS ;
    - tap_3 scsparefab__tap_1 + PLACED ( 2300 2720 ) FS ;
END COMPONENTS
END DESIGN
