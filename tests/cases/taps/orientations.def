VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN orientations ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 7680 13440 ) ;
ROW ROW_0 WoSite 0 0 N DO 16 BY 1 STEP 480 0 ;
ROW ROW_1 WoSite 0 3360 FS DO 16 BY 1 STEP 480 0 ;
ROW ROW_2 WoSite 0 6720 N DO 16 BY 1 STEP 480 0 ;
ROW ROW_3 WoSite 0 10080 FS DO 16 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - tap_n wo_tap + FIXED ( 0 0 ) N ;
    - inverter_fn wo_inv_1 + PLACED ( 4000 0 ) FN ;
    - tap_s wo_tap + FIXED ( 0 3360 ) S ;
    - inverter_s wo_inv_1 + PLACED ( 4000 3360 ) S ;
    - tap_fn wo_tap + FIXED ( 0 6720 ) FN ;
    - inverter_n wo_inv_1 + PLACED ( 4000 6720 ) N ;
    - tap_fs wo_tap + FIXED ( 0 10080 ) FS ;
    - inverter_fs wo_inv_1 + PLACED ( 4000 10080 ) FS ;
END COMPONENTS
END DESIGN
