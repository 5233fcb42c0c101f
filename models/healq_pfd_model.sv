// Phase-frequency detector model

module healq_pfd_model #(
  parameter real OVERLAP_PS = 150.0
) (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);

  logic up_set = 1'b0;
  logic dn_set = 1'b0;
  logic both;

  assign both = up_set && dn_set;
  assign up   = up_set;
  assign dn   = dn_set;

  // Tristate detector, reset once both are high
  /* verilator lint_off MULTIDRIVEN */
  always @(posedge ref_clk)
    up_set = 1'b1;

  always @(posedge fb)
    dn_set = 1'b1;

  always @(posedge both) begin
    #(OVERLAP_PS);
    up_set = 1'b0;
    dn_set = 1'b0;
  end
  /* verilator lint_on MULTIDRIVEN */

endmodule
