module caval_ctrl (clk,
    ready,
    ready_sync,
    rst_n,
    we,
    code,
    data,
    addr,
    trim_lo,
    trim_hi);
 input clk;
 input ready;
 output ready_sync;
 input rst_n;
 input we;
 output [9:0] code;
 input [9:0] data;
 input [1:0] addr;
 output [6:0] trim_lo;
 output [6:0] trim_hi;

 sky130_fd_sc_hd__dfrtp_1 \trim_lo[0]$_DFFE_PN0P_  (.CLK(clk), .D(data[0]), .RESET_B(rst_n), .Q(trim_lo[0]));
 sky130_fd_sc_hd__dfrtp_1 \trim_lo[1]$_DFFE_PN0P_  (.CLK(clk), .D(data[1]), .RESET_B(rst_n), .Q(trim_lo[1]));
 sky130_fd_sc_hd__dfrtp_1 \trim_lo[2]$_DFFE_PN0P_  (.CLK(clk), .D(data[2]), .RESET_B(rst_n), .Q(trim_lo[2]));
 sky130_fd_sc_hd__dfrtp_1 \trim_lo[3]$_DFFE_PN0P_  (.CLK(clk), .D(data[3]), .RESET_B(rst_n), .Q(trim_lo[3]));
 sky130_fd_sc_hd__dfrtp_1 \trim_lo[4]$_DFFE_PN0P_  (.CLK(clk), .D(data[4]), .RESET_B(rst_n), .Q(trim_lo[4]));
 sky130_fd_sc_hd__dfrtp_1 \trim_lo[5]$_DFFE_PN0P_  (.CLK(clk), .D(data[5]), .RESET_B(rst_n), .Q(trim_lo[5]));
 sky130_fd_sc_hd__dfstp_1 \trim_lo[6]$_DFFE_PN1P_  (.CLK(clk), .D(data[6]), .SET_B(rst_n), .Q(trim_lo[6]));
 sky130_fd_sc_hd__dfrtp_1 \trim_hi[0]$_DFFE_PN0P_  (.CLK(clk), .D(data[0]), .RESET_B(rst_n), .Q(trim_hi[0]));
 sky130_fd_sc_hd__dfrtp_1 \trim_hi[1]$_DFFE_PN0P_  (.CLK(clk), .D(data[1]), .RESET_B(rst_n), .Q(trim_hi[1]));
 sky130_fd_sc_hd__dfrtp_1 \trim_hi[2]$_DFFE_PN0P_  (.CLK(clk), .D(data[2]), .RESET_B(rst_n), .Q(trim_hi[2]));
 sky130_fd_sc_hd__dfrtp_1 \trim_hi[3]$_DFFE_PN0P_  (.CLK(clk), .D(data[3]), .RESET_B(rst_n), .Q(trim_hi[3]));
 sky130_fd_sc_hd__dfstp_1 \trim_hi[4]$_DFFE_PN1P_  (.CLK(clk), .D(data[4]), .SET_B(rst_n), .Q(trim_hi[4]));
 sky130_fd_sc_hd__dfstp_1 \trim_hi[5]$_DFFE_PN1P_  (.CLK(clk), .D(data[5]), .SET_B(rst_n), .Q(trim_hi[5]));
 sky130_fd_sc_hd__dfrtp_1 \trim_hi[6]$_DFFE_PN0P_  (.CLK(clk), .D(data[6]), .RESET_B(rst_n), .Q(trim_hi[6]));
 sky130_fd_sc_hd__dfrtp_2 \code[0]$_DFFE_PN0P_  (.CLK(clk), .D(data[0]), .RESET_B(rst_n), .Q(code[0]));
 sky130_fd_sc_hd__conb_1 tie (.HI(ready_sync));
endmodule
