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

 wire net1;

 sky130_fd_sc_hd__buf_4 input1 (.A(data[0]),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \code[0]$_DFF_PN0_  (.D(net1),
    .Q(code[0]),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 tie (.HI(ready_sync));
endmodule
