# Two pad lanes of the routed block, cut down for the lane check's tests
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN dovetail_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 160000 45360 ) ;
ROW ROW_0 dovetail_site 0 15120 N DO 320 BY 1 STEP 500 0 ;
TRACKS X 250 DO 320 STEP 500 LAYER Metal2 ;
VIAS 1 ;
    - via1_2_2000_600_1_5_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 205 5 50  + ROWCOL 1 5  ;
END VIAS
COMPONENTS 16 ;
    - FILLER_0_108 dovetail_fill + SOURCE DIST + PLACED ( 54000 15120 ) N ;
    - FILLER_0_110 dovetail_fill + SOURCE DIST + PLACED ( 55000 15120 ) N ;
    - lane0/delay dovetail_delay_fixed + FIXED ( 16000 15120 ) N ;
    - lane0/levelup dovetail_levelup + FIXED ( 2000 15120 ) FN ;
    - lane0/tap_left dovetail_tap + FIXED ( 0 15120 ) N ;
    - lane0/tap_middle dovetail_tap + FIXED ( 14000 15120 ) N ;
    - lane0/tap_right dovetail_tap + FIXED ( 52000 15120 ) N ;
    - lane0/taper_hv dovetail_taper_hv + FIXED ( 40500 15120 ) FN ;
    - lane0/taper_lv dovetail_taper_lv + FIXED ( 36500 15120 ) N ;
    - lane1/delay dovetail_delay_fixed + FIXED ( 96000 15120 ) N ;
    - lane1/levelup dovetail_levelup + FIXED ( 82000 15120 ) FN ;
    - lane1/tap_left dovetail_tap + FIXED ( 80000 15120 ) N ;
    - lane1/tap_middle dovetail_tap + FIXED ( 94000 15120 ) N ;
    - lane1/tap_right dovetail_tap + FIXED ( 132000 15120 ) N ;
    - lane1/taper_hv dovetail_taper_hv + FIXED ( 120500 15120 ) FN ;
    - lane1/taper_lv dovetail_taper_lv + FIXED ( 116500 15120 ) N ;
END COMPONENTS
PINS 7 ;
    - D[0] + NET D[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 13750 45060 ) N ;
    - D[1] + NET D[1] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 93750 45060 ) N ;
    - PD[0] + NET PD[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 40250 300 ) N ;
    - PD[1] + NET PD[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 120250 300 ) N ;
    - PU[0] + NET PU[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 40750 300 ) N ;
    - PU[1] + NET PU[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 120750 300 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal5 ( -100 -1000 ) ( 100 1000 )
        + LAYER Metal5 ( -159900 -1000 ) ( -159700 1000 )
        + FIXED ( 159900 27240 ) N ;
END PINS
SPECIALNETS 1 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal5 2000 + SHAPE STRIPE ( 0 27240 ) ( 160000 27240 )
      NEW Metal1 600 + SHAPE FOLLOWPIN ( 0 30240 ) ( 160000 30240 )
      NEW Metal1 0 + SHAPE STRIPE ( 61000 30240 ) via1_2_2000_600_1_5_410_410 ;
END SPECIALNETS
NETS 2 ;
    - D[0] ( PIN D[0] ) ( lane0/levelup A ) + USE SIGNAL
      + ROUTED Metal2 ( 19750 18690 0 ) ( * 45150 0 ) ;
    - lane0/matched ( lane0/taper_lv A ) ( lane0/delay Y ) + USE SIGNAL
      + ROUTED Metal2 ( 36250 26250 0 ) ( 36750 * 0 ) ;
END NETS
END DESIGN
