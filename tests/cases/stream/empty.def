VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3360 6720 ) ;
ROW ROW_0 WoSite 0 0 N DO 7 BY 1 STEP 480 0 ;
ROW ROW_1 WoSite 0 3360 FS DO 7 BY 1 STEP 480 0 ;
END DESIGN
