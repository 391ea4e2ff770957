VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN caval_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 6 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 5520 5440 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5980 5440 ) N ;
    - code\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 6440 5440 ) N ;
    - input1 sky130_fd_sc_hd__buf_4 + PLACED ( 6440 8160 ) FS ;
    - tie sky130_fd_sc_hd__conb_1 + PLACED ( 9660 8160 ) FS ;
    - DECAP_1 sky130_fd_sc_hd__decap_4 + SOURCE DIST + PLACED ( 12000 5440 ) N ;
END COMPONENTS
END DESIGN
