// Reset test with clk_fb4 held still

`timescale 1ns/1ps

module healq_ctrl_reset_tb;

  localparam int CYCLES = 256000;

  logic        clk_ref4 = 1'b0;
  logic        clk_fb4 = 1'b0;
  logic        rst_n = 1'b0;
  logic [2:0]  reg_addr = 3'd0;

  logic [15:0] reg_rdata;
  logic        bias_en, hold, gain, gain_up, cp_en, wide_clear, locked, cal_fail, drift;
  logic [2:0]  band, icp;
  logic [3:0]  lane_en;

  logic [15:0] unknown;
  int          unknown_outputs;

  healq_ctrl ctrl (
    .clk_ref4(clk_ref4), .clk_fb4(clk_fb4), .rst_n(rst_n),
    .vctrl_hi(1'b0), .vctrl_lo(1'b0), .wide(1'b0),
    .reg_addr(reg_addr), .reg_write(1'b0), .reg_wdata(16'd0), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .band(band), .hold(hold), .gain(gain), .gain_up(gain_up),
    .cp_en(cp_en), .icp(icp), .wide_clear(wide_clear), .lane_en(lane_en),
    .locked(locked), .cal_fail(cal_fail), .drift(drift)
  );

  always #7.8 clk_ref4 = !clk_ref4;

  // Mark each output that is ever unknown after reset is asserted
  task automatic sample();
    unknown[0]  |= $isunknown(reg_rdata);
    unknown[1]  |= $isunknown(bias_en);
    unknown[2]  |= $isunknown(band);
    unknown[3]  |= $isunknown(hold);
    unknown[4]  |= $isunknown(gain);
    unknown[5]  |= $isunknown(gain_up);
    unknown[6]  |= $isunknown(cp_en);
    unknown[7]  |= $isunknown(icp);
    unknown[8]  |= $isunknown(wide_clear);
    unknown[9]  |= $isunknown(lane_en);
    unknown[10] |= $isunknown(locked);
    unknown[11] |= $isunknown(cal_fail);
    unknown[12] |= $isunknown(drift);
  endtask

  initial begin
    unknown = '0;
    #1;
    $display("reset asserted with clk_fb4 held low");
    repeat (8) begin
      @(negedge clk_ref4);
      sample();
    end

    // Release reset and walk the read address through every register
    rst_n = 1'b1;
    $display("reset released, running %0d cycles of clk_ref4", CYCLES);
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk_ref4);
      reg_addr = 3'(cycle);
      sample();
    end

    unknown_outputs = 0;
    for (int bit_index = 0; bit_index < 13; bit_index++)
      unknown_outputs += unknown[bit_index];
    $display("state %0d, cal_fail %0d, band %0d after %0d cycles", ctrl.state, cal_fail, band, CYCLES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
