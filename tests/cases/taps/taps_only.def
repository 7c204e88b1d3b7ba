VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_only ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 7680 3360 ) ;
ROW ROW_0 WoSite 0 0 N DO 16 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - tap_0 wo_tap + FIXED ( 0 0 ) N ;
    - filler_0 wo_fill_1 + PLACED ( 960 0 ) N ;
    - tap_1 wo_tap + FIXED ( 6720 0 ) FN ;
END COMPONENTS
END DESIGN
