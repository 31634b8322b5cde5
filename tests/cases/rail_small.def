# A made-up routed DEF of test_ctrl in the form the flow writes (6_final.def), for tests/test_rail_load.py only.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN test_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 20000 ) ;
ROW ROW_0 CoreSite 2000 2000 N DO 60 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 2000 5780 FS DO 60 BY 1 STEP 480 0 ;
COMPONENTS 10 ;
    - _1_ sg13g2_inv_1 + PLACED ( 2000 2000 ) N ;
    - _2_ sg13g2_dfrbpq_1 + PLACED ( 3440 2000 ) N ;
    - output1 sg13g2_buf_1 + PLACED ( 2000 5780 ) FS ;
    - FILLER_0_0 sg13g2_decap_8 + SOURCE DIST + PLACED ( 12000 2000 ) N ;
    - FILLER_0_7 sg13g2_decap_8 + SOURCE DIST + PLACED ( 15360 2000 ) N ;
    - FILLER_0_14 sg13g2_decap_8
      + SOURCE DIST + PLACED ( 18720 2000 ) N ;
    - FILLER_1_3 sg13g2_decap_4 + SOURCE DIST + PLACED ( 3440 5780 ) FS ;
    - FILLER_1_7 sg13g2_decap_4 + SOURCE DIST + PLACED ( 5360 5780 ) FS ;
    - FILLER_1_11 sg13g2_fill_2 + SOURCE DIST + PLACED ( 7280 5780 ) FS ;
    - FILLER_1_13 sg13g2_fill_1 + SOURCE DIST + PLACED ( 8240 5780 ) FS ;
END COMPONENTS
END DESIGN
