VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN yd_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 60000 ) ;
COMPONENTS 10 ;
    - FILLER_0_10 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 10120 10880 ) FS ;
    - FILLER_0_18 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 13800 10880 ) FS ;
    - FILLER_1_10 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 10120 13600 ) N ;
    - PHY_EDGE_ROW_0_Left_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 9200 10880 ) FS ;
    - TAP_TAPCELL_ROW_0_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 15640 10880 ) FS ;
    - _01_ sky130_fd_sc_hd__clkinv_1 + PLACED ( 20240 16320 ) FS ;
    - _02_ sky130_fd_sc_hd__dlrtn_1 + PLACED ( 23000 16320 ) FS ;
    - _03_ sky130_fd_sc_hd__dlygate4sd3_1 + PLACED ( 23000 19040 ) N ;
    - _04_ sky130_fd_sc_hd__buf_2 + PLACED ( 28520 16320 ) FS ;
    - _05_ sky130_fd_sc_hd__buf_2 + PLACED ( 28520 19040 ) N ;
END COMPONENTS
PINS 5 ;
    - ACC_EN + NET ACC_EN + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 8 ;
    - ACC_EN ( PIN ACC_EN ) ( _05_ X ) + USE SIGNAL
      + ROUTED met1 ( 29210 19210 ) ( 30000 * ) ;
    - CLK ( PIN CLK ) ( _02_ GATE_N ) + USE SIGNAL ;
    - READY ( PIN READY ) ( _04_ X ) + USE SIGNAL ;
    - RST_N ( PIN RST_N ) ( _03_ A ) + USE SIGNAL ;
    - SLEEP ( PIN SLEEP ) ( _01_ A ) + USE SIGNAL ;
    - _00_ ( _02_ D ) ( _01_ Y ) + USE SIGNAL ;
    - acc_q ( _05_ A ) ( _04_ A )
      ( _02_ Q ) + USE SIGNAL ;
    - reset_n ( _03_ X ) ( _02_ RESET_B ) + USE SIGNAL ;
END NETS
END DESIGN
