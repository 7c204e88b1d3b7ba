VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN staggered ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 36960 13440 ) ;
ROW ROW_0 WoSite 0 0 N DO 77 BY 1 STEP 480 0 ;
ROW ROW_1 WoSite 0 3360 FS DO 77 BY 1 STEP 480 0 ;
ROW ROW_2 WoSite 0 6720 N DO 77 BY 1 STEP 480 0 ;
ROW ROW_3 WoSite 0 10080 FS DO 77 BY 1 STEP 480 0 ;
COMPONENTS 23 ;
    - endcap_0_left wo_tap + FIXED ( 0 0 ) N ;
    - tap_0_9 wo_tap + FIXED ( 9000 0 ) N ;
    - inverter_0 wo_inv_1 + PLACED ( 13055 0 ) N ;
    - tap_0_18 wo_tap + FIXED ( 18000 0 ) N ;
    - tap_0_27 wo_tap + FIXED ( 27000 0 ) N ;
    - endcap_0_right wo_tap + FIXED ( 36000 0 ) FN ;
    - endcap_1_left wo_tap + FIXED ( 0 3360 ) FS ;
    - inverter_1 wo_inv_1 + PLACED ( 8555 3360 ) FS ;
    - tap_1_18 wo_tap + FIXED ( 18000 3360 ) FS ;
    - xnor_1 wo_xnor2tg_1 + PLACED ( 25560 3360 ) FS ;
    - endcap_1_right wo_tap + FIXED ( 36000 3360 ) S ;
    - endcap_2_left wo_tap + FIXED ( 0 6720 ) N ;
    - tap_2_9 wo_tap + FIXED ( 9000 6720 ) N ;
    - xnor_2 wo_xnor2tg_1 + PLACED ( 16560 6720 ) N ;
    - tap_2_27 wo_tap + FIXED ( 27000 6720 ) N ;
    - endcap_2_right wo_tap + FIXED ( 36000 6720 ) FN ;
    - endcap_3_left wo_tap + FIXED ( 0 10080 ) FS ;
    - tap_3_9 wo_tap + FIXED ( 9000 10080 ) FS ;
    - filler_3 wo_fill_1 + PLACED ( 10080 10080 ) FS ;
    - tap_3_18 wo_tap + FIXED ( 18000 10080 ) FS ;
    - tap_3_27 wo_tap + FIXED ( 27000 10080 ) FS ;
    - filler_4 wo_fill_1 + PLACED ( 28080 10080 ) S ;
    - endcap_3_right wo_tap + FIXED ( 36000 10080 ) S ;
END COMPONENTS
END DESIGN
