VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3360 6720 ) ;
ROW ROW_0 WoSite 0 0 N DO 7 BY 1 STEP 480 0 ;
ROW ROW_1 WoSite 0 3360 FS DO 7 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - tap_0 wo_tap + PLACED ( 0 0 ) N ;
    - inverter_0 wo_inv_1 + PLACED ( 960 0 ) N ;
    - fill_0 wo_fill_1 + PLACED ( 2400 0 ) N ;
    - fill_1 wo_fill_1 + PLACED ( 2880 0 ) N ;
    - tap_1 wo_tap + PLACED ( 0 3360 ) FS ;
    - inverter_1 wo_inv_1 + PLACED ( 960 3360 ) FS ;
END COMPONENTS
PINS 2 ;
    - in + NET in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 1200 360 ) N ;
    - out + NET out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 3000 5460 ) N ;
END PINS
NETS 3 ;
    - in ( PIN in ) ( inverter_0 A ) + USE SIGNAL ;
    - middle ( inverter_0 Y ) ( inverter_1 A ) + USE SIGNAL
      + ROUTED GatPoly ( 2160 1680 ) ( * 5040 ) ( 1680 * )
      NEW Metal1 ( 2160 1680 ) Via1_XY
      NEW Metal1 ( 1680 5040 ) Via1_XY ;
    - out ( PIN out ) ( inverter_1 Y ) + USE SIGNAL ;
END NETS
END DESIGN
