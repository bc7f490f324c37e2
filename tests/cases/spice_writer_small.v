// ============================================================================
// spice_writer_small.v : three kit cells for the SPICE writer tests
// ============================================================================

module spice_writer_small(clk, rst_n, data, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] data;
  wire [1:0] data;
  output q;
  wire q;
  wire nand_out;
  wire inv_out;
  wire \flop_q ;

  sky130_fd_sc_hd__nand2_1 u_nand (
    .A(data[1]),
    .B(data[0]),
    .Y(nand_out)
  );
  sky130_fd_sc_hd__inv_1 u_inv (
    .A(nand_out),
    .Y(inv_out)
  );
  sky130_fd_sc_hd__dfrtp_1 u_flop (
    .CLK(clk),
    .D(inv_out),
    .Q(\flop_q ),
    .RESET_B(rst_n)
  );
  assign q = \flop_q ;
endmodule
