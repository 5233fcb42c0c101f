// Reset test with both clocks running

`timescale 1ns/1ps

// Every register of healq_ctrl and its submodules
`define STATE_BITS { \
  ctrl.reset_synchroniser.meta, ctrl.reset_synchroniser.q, \
  ctrl.state, ctrl.bias_en, ctrl.band, ctrl.hold, ctrl.gain, ctrl.gain_up, ctrl.cp_en, ctrl.icp, \
  ctrl.wide_clear, ctrl.locked, ctrl.cal_fail, ctrl.timer, ctrl.window_start, ctrl.window_length, \
  ctrl.sar_bit, ctrl.fine_index, ctrl.fine_low, ctrl.low_count, ctrl.mid_count, ctrl.last_count, \
  ctrl.kvco_count, ctrl.code_index, ctrl.best_code, ctrl.product_ready, ctrl.product, \
  ctrl.best_difference, ctrl.window_number, ctrl.good_window, ctrl.wide_run, ctrl.retry, \
  ctrl.after_loss, ctrl.lost, ctrl.loss_band, ctrl.window_idle, \
  ctrl.registers.enable, ctrl.registers.fixed_band, ctrl.registers.fixed_code, \
  ctrl.registers.search_request, ctrl.registers.lane_en, ctrl.registers.band_override, \
  ctrl.registers.code_override, ctrl.registers.error_limit, ctrl.registers.slope_ratio, \
  ctrl.registers.gain_target, ctrl.registers.amplitude_wait, ctrl.registers.rdata, \
  ctrl.fb_counter.reset_meta, ctrl.fb_counter.reset_fb_n, ctrl.fb_counter.run_meta, \
  ctrl.fb_counter.run_sync, ctrl.fb_counter.ack, ctrl.fb_counter.count, \
  ctrl.window.phase, ctrl.window.timer, ctrl.window.ack_seen, ctrl.window.run, ctrl.window.done, \
  ctrl.window.timed_out, ctrl.window.count, \
  ctrl.window.ack_synchroniser.meta, ctrl.window.ack_synchroniser.q, \
  ctrl.drift_monitor.drift, ctrl.drift_monitor.timer, \
  ctrl.drift_monitor.hi_synchroniser.meta, ctrl.drift_monitor.hi_synchroniser.q, \
  ctrl.drift_monitor.lo_synchroniser.meta, ctrl.drift_monitor.lo_synchroniser.q, \
  ctrl.wide_synchroniser.meta, ctrl.wide_synchroniser.q}

module healq_ctrl_reset_tb;

  // Enough cycles for the reset value's four amplitude waits and the search, with a margin
  localparam int CYCLES = 360000;
  localparam int STATE_WIDTH = 1024;

  logic        clk_ref4 = 1'b0;
  logic        clk_fb4 = 1'b0;
  logic        rst_n = 1'b1;
  logic [2:0]  reg_addr = 3'd0;

  logic [15:0] reg_rdata;
  logic        bias_en, hold, gain, gain_up, cp_en, wide_clear, locked, cal_fail, drift;
  logic [2:0]  band, icp;
  logic [3:0]  lane_en;

  logic [15:0]            unknown;
  logic [STATE_WIDTH-1:0] state_bits, state_unknown;
  logic [15:0]            visited;
  int                     unknown_ports, unknown_state, fail_cycle;

  healq_ctrl ctrl (
    .clk_ref4(clk_ref4), .clk_fb4(clk_fb4), .rst_n(rst_n),
    .vctrl_hi(1'b0), .vctrl_lo(1'b0), .wide(1'b0),
    .reg_addr(reg_addr), .reg_write(1'b0), .reg_wdata(16'd0), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .band(band), .hold(hold), .gain(gain), .gain_up(gain_up),
    .cp_en(cp_en), .icp(icp), .wide_clear(wide_clear), .lane_en(lane_en),
    .locked(locked), .cal_fail(cal_fail), .drift(drift)
  );

  assign state_bits = STATE_WIDTH'(`STATE_BITS);

  // clk_fb4 runs 0.5 % slow, within the error limit, so the search reaches the gain windows
  always #7.8 clk_ref4 = !clk_ref4;
  always #7.84 clk_fb4 = !clk_fb4;

  // Mark each output and each state bit that is ever unknown after reset is asserted
  // An unknown bit makes its mark unknown, and an unknown mark stays so under the OR.
  task automatic sample();
    unknown[0]    |= $isunknown(reg_rdata);
    unknown[1]    |= $isunknown(bias_en);
    unknown[2]    |= $isunknown(band);
    unknown[3]    |= $isunknown(hold);
    unknown[4]    |= $isunknown(gain);
    unknown[5]    |= $isunknown(gain_up);
    unknown[6]    |= $isunknown(cp_en);
    unknown[7]    |= $isunknown(icp);
    unknown[8]    |= $isunknown(wide_clear);
    unknown[9]    |= $isunknown(lane_en);
    unknown[10]   |= $isunknown(locked);
    unknown[11]   |= $isunknown(cal_fail);
    unknown[12]   |= $isunknown(drift);
    state_unknown |= state_bits ^ state_bits;
    if (!$isunknown(ctrl.state))
      visited[ctrl.state] = 1'b1;
  endtask

  initial begin
    unknown       = '0;
    state_unknown = '0;
    visited       = '0;
    fail_cycle    = -1;

    // Let both clocks run before the reset falls
    repeat (4) @(negedge clk_ref4);
    rst_n = 1'b0;
    $display("reset asserted by a falling rst_n with clk_fb4 running, %0d state bits watched",
             $bits(`STATE_BITS));
    repeat (8) begin
      @(negedge clk_ref4);
      sample();
    end

    // Release reset and walk the read address through every register
    rst_n = 1'b1;
    $display("reset released, running up to %0d cycles of clk_ref4", CYCLES);
    for (int cycle = 0; cycle < CYCLES && (fail_cycle < 0 || cycle < fail_cycle + 1000); cycle++) begin
      @(negedge clk_ref4);
      reg_addr = 3'(cycle);
      sample();
      if (cal_fail === 1'b1 && fail_cycle < 0)
        fail_cycle = cycle;
    end

    unknown_ports = 0;
    for (int bit_index = 0; bit_index < 13; bit_index++)
      unknown_ports += unknown[bit_index] !== 1'b0;
    unknown_state = 0;
    for (int bit_index = 0; bit_index < STATE_WIDTH; bit_index++)
      unknown_state += state_unknown[bit_index] !== 1'b0;
    $display("state %0d, cal_fail %0d, band %0d, cal_fail from cycle %0d, states visited %04h", ctrl.state,
             cal_fail, band, fail_cycle, visited);
    $display("unknown outputs %0d, unknown state bits %0d, judged as their sum", unknown_ports,
             unknown_state);
    $display("unknown_outputs = %0d", unknown_ports + unknown_state);
    $finish;
  end

endmodule
