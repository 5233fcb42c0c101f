// Reference divider model

module healq_ref_divider_model (
  input  logic ref_clk,
  output logic clk_ref4
);

  logic [1:0] count = 2'd0;

  initial clk_ref4 = 1'b0;

  // Divide by four on rising edges
  always @(posedge ref_clk) begin
    count = count + 2'd1;
    if (count[0] == 1'b0)
      clk_ref4 = !clk_ref4;
  end

endmodule
