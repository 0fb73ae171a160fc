/* Tiny netlist with a cell that no kit has */

module offset_search(clk, rst_n, en, cmp, code, cal, done, clipped);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input cmp;
  wire cmp;
  output [5:0] code;
  wire [5:0] code;
  output cal;
  wire cal;
  output done;
  wire done;
  output clipped;
  wire clipped;
  wire \held[0] ;
  wire one;
  wire zero;

  // stored comparator bit
  (* src = "hand-written" *)
  sky130_fd_sc_hd__dfrtp_1 \held[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(cmp),
    .Q(\held[0] ),
    .RESET_B(rst_n)
  );
  nokit_inv_1 _1_ (
    .A(\held[0] ),
    .Y(code[0])
  );

  // ties and buffers
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(one),
    .LO(zero)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(clipped)
  );
  sky130_fd_sc_hd__buf_1 _4_ (.A(zero), .X(code[1]));
  sky130_fd_sc_hd__buf_1 _5_ (.A(zero), .X(code[2]));
  sky130_fd_sc_hd__buf_1 _6_ (.A(one), .X(code[3]));
  sky130_fd_sc_hd__buf_1 _7_ (.A(en), .X(code[4]));
  sky130_fd_sc_hd__nand2_1 _8_ (.A(en), .B(1'b1), .Y(code[5]));
  sky130_fd_sc_hd__buf_1 _9_ (.A(code[4]), .X(cal));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  assign done = one;
endmodule
