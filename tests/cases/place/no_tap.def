VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN cases ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 10080 ) ;
ROW ROW_0 WoSite 0 0 N DO 12 BY 1 STEP 480 0 ;
ROW ROW_1 WoSite 0 3360 FS DO 12 BY 1 STEP 480 0 ;
ROW ROW_2 WoSite 0 6720 N DO 6 BY 1 STEP 480 0 ;
COMPONENTS 14 ;
    - tap_0 wo_tap + PLACED ( 0 0 ) N ;
    - inverter_0 wo_inv_1 + PLACED ( 960 0 ) N ;
    - filler_0 wo_fill_1 + PLACED ( 2400 0 ) N ;
    - filler_1 wo_fill_1 + PLACED ( 2880 0 ) FN ;
    - inverter_1 wo_inv_1 + PLACED ( 3360 0 ) FN ;
    - tap_1 wo_tap + PLACED ( 4800 0 ) N ;
    - filler_3 wo_fill_1 + PLACED ( 0 3360 ) FS ;
    - filler_4 wo_fill_1 + PLACED ( 480 3360 ) FS ;
    - xnor_1 wo_xnor2tg_1 + PLACED ( 960 3360 ) FS ;
    - filler_5 wo_fill_1 + PLACED ( 4800 3360 ) FS ;
    - filler_6 wo_fill_1 + PLACED ( 5280 3360 ) S ;
    - tap_4 wo_tap + FIXED ( 0 6720 ) N ;
    - inverter_2 wo_inv_1 + PLACED ( 960 6720 ) N ;
    - filler_2 wo_fill_1 + PLACED ( 2400 6720 ) N ;
END COMPONENTS
END DESIGN
