// Feedback clock counter

module healq_fb_counter #(
  parameter int WIDTH = 14
) (
  input  logic             clk_fb4,
  input  logic             rst_n,
  input  logic             run,
  output logic             ack,
  output logic [WIDTH-1:0] count
);

  logic reset_meta, reset_fb_n;
  logic run_meta, run_sync;

  // Assert reset at once, release on clk_fb4
  always_ff @(posedge clk_fb4 or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_fb_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_fb_n <= reset_meta;
    end
  end

  // Count edges while run is seen high
  always_ff @(posedge clk_fb4 or negedge reset_fb_n) begin
    if (!reset_fb_n) begin
      run_meta <= 1'b0;
      run_sync <= 1'b0;
      ack      <= 1'b0;
      count    <= '0;
    end else begin
      run_meta <= run;
      run_sync <= run_meta;
      ack      <= run_sync;
      if (run_sync && !ack)
        count <= WIDTH'(1);
      else if (run_sync && count != '1)
        count <= count + 1'b1;
    end
  end

endmodule
