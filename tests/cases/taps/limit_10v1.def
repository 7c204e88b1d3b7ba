VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN limit_10v1 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11520 3360 ) ;
ROW ROW_0 WoSite 0 0 N DO 24 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - tap_0 wo_tap + FIXED ( 0 0 ) N ;
    - inverter_0 wo_inv_1 + PLACED ( 9390 0 ) N ;
END COMPONENTS
END DESIGN
