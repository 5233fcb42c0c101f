// Drift monitor

module healq_drift #(
  parameter int DEBOUNCE = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic vctrl_hi,
  input  logic vctrl_lo,
  output logic drift
);

  localparam int TIMER_WIDTH = $clog2(DEBOUNCE + 1);

  logic                   hi_sync, lo_sync, outside;
  logic [TIMER_WIDTH-1:0] timer;

  healq_sync hi_synchroniser (.clk(clk), .rst_n(rst_n), .d(vctrl_hi), .q(hi_sync));
  healq_sync lo_synchroniser (.clk(clk), .rst_n(rst_n), .d(vctrl_lo), .q(lo_sync));

  assign outside = hi_sync | lo_sync;

  // Follow the comparators once they have held for the debounce time
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      drift <= 1'b0;
      timer <= '0;
    end else if (outside == drift) begin
      timer <= '0;
    end else if (timer == TIMER_WIDTH'(DEBOUNCE - 1)) begin
      drift <= outside;
      timer <= '0;
    end else begin
      timer <= timer + 1'b1;
    end
  end

endmodule
