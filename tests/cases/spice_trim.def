VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN caval_ctrl ;
UNITS DISTANCE MICRONS 1000 ;

COMPONENTS 16 ;
    - trim_lo\[0\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_lo\[1\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_lo\[2\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_lo\[3\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_lo\[4\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_lo\[5\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_lo\[6\]$_DFFE_PN1P_ sky130_fd_sc_hd__dfstp_1 + PLACED ( 0 0 ) N ;
    - trim_hi\[0\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_hi\[1\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_hi\[2\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_hi\[3\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - trim_hi\[4\]$_DFFE_PN1P_ sky130_fd_sc_hd__dfstp_1 + PLACED ( 0 0 ) N ;
    - trim_hi\[5\]$_DFFE_PN1P_ sky130_fd_sc_hd__dfstp_1 + PLACED ( 0 0 ) N ;
    - trim_hi\[6\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - code\[0\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_2 + PLACED ( 0 0 ) N ;
    - tie sky130_fd_sc_hd__conb_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
