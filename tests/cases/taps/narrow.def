VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN narrow ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 17760 10080 ) ;
ROW ROW_0 WoSite 0 0 N DO 37 BY 1 STEP 480 0 ;
ROW ROW_1 WoSite 0 3360 FS DO 37 BY 1 STEP 480 0 ;
ROW ROW_2 WoSite 0 6720 N DO 37 BY 1 STEP 480 0 ;
COMPONENTS 10 ;
    - PHY_EDGE_ROW_0_Left_3 wo_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - PHY_EDGE_ROW_0_Right_0 wo_tap + SOURCE DIST + FIXED ( 16800 0 ) FN ;
    - PHY_EDGE_ROW_1_Left_4 wo_tap + SOURCE DIST + FIXED ( 0 3360 ) FS ;
    - PHY_EDGE_ROW_1_Right_1 wo_tap + SOURCE DIST + FIXED ( 16800 3360 ) S ;
    - PHY_EDGE_ROW_2_Left_5 wo_tap + SOURCE DIST + FIXED ( 0 6720 ) N ;
    - PHY_EDGE_ROW_2_Right_2 wo_tap + SOURCE DIST + FIXED ( 16800 6720 ) FN ;
    - TAP_TAPCELL_ROW_0_6 wo_tap + SOURCE DIST + FIXED ( 8640 0 ) N ;
    - TAP_TAPCELL_ROW_2_7 wo_tap + SOURCE DIST + FIXED ( 8640 6720 ) N ;
    - inverter_1 wo_inv_1 + PLACED ( 7955 3360 ) FS ;
    - filler_0 wo_fill_1 + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
