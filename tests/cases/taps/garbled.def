VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN garbled ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 7680 6720 ) ;
ROW ROW_0 WoSite 0 0 N DO 16 BY 1 STEP 480 0 ;
ROW ROW_1 WoSite 0 3360 FS DO 16 BY ;
COMPONENTS 5 ;
    - tap_0 wo_tap + FIXED ( 0 0 ) N ;
    - inverter_near wo_inv_1 + PLACED ( 2000 0 ) N ;
    - inverter_far wo_inv_1 + PLACED ( 4000 0 ) N ;
    - tap_1 wo_tap + FIXED ( 0 3360 ) FS ;
    - inverter_top wo_inv_1 + PLACED ( 6000 3360 ) FS ;
END COMPONENTS
END DESIGN
