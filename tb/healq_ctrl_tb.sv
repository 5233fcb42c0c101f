// Logic bench around the loop model

`timescale 1ps/1fs

module healq_ctrl_tb;

  import healq_model_pkg::*;
  import healq_corner_pkg::*;

  localparam real ROOM_C = 25.0;
  localparam real POLL_PS = 100000.0;
  localparam real WATCHDOG_US = 3000.0;
  localparam logic [3:0] SAR_COUNT = 4'd4;
  localparam logic [3:0] FINE_COUNT = 4'd6;
  localparam logic [3:0] MID_COUNT = 4'd8;
  localparam logic [3:0] TAP_COUNT = 4'd10;
  localparam logic [2:0] SEARCH_LIMITS = 3'd5;
  localparam logic [2:0] AMPLITUDE_WAIT = 3'd7;
  localparam logic [15:0] AMPLITUDE_WAIT_RESET = 16'd5000;

  // Cases that do not test the amplitude wait run amp_ctrl 50 times faster and shorten the
  // wait to match (16 time constants either way), which saves 3.8 ms of simulated time a search.
  localparam real QUICK_SCALE = 0.02;
  localparam logic [15:0] QUICK_WAIT = 16'd100;

  typedef enum int {IS_LOCKED, IS_UNLOCKED, IS_CAL_FAIL, IS_DRIFT, IS_NO_DRIFT, IS_DONE} condition_t;

  // Bench sources
  real         fref_hz = 250.0e6;
  logic        ref_clk = 1'b0;
  logic        ref_gap = 1'b0;
  logic        rst_n = 1'b0;
  real         temp_c = ROOM_C;
  real         varactor_scale = 1.0;
  real         upper_scale = 1.0;
  real         pump_up_scale = 1.0;
  real         amplitude_time_scale = QUICK_SCALE;
  bit          quick_amplitude = 1'b1;
  logic        fb_stopped = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_wdata = 16'd0;

  // Loop outputs
  logic [15:0] reg_rdata;
  logic        clk_ref4, clk_fb4, bias_en, hold, gain, gain_up, cp_en, locked, cal_fail, drift;
  logic        vctrl_hi, vctrl_lo, wide, searching;
  logic [2:0]  band, icp;
  logic [3:0]  lane_en;
  real         vctrl, freq_hz;

  // Bookkeeping
  string case_name;
  int    checks = 0;
  int    missed = 0;
  int    lock_rises = 0;
  int    lock_falls = 0;
  int    search_starts = 0;
  int    cp_en_rises = 0;
  int    gain_windows = 0;
  logic  [2:0] code_at_close = 3'd0;
  bit    drift_at_loss = 1'b0;
  bit    gain_side = 1'b0;
  real   loss_us = 0.0;
  real   search_us = 0.0;
  real   bias_us = 0.0;
  real   drift_us = 0.0;
  real   flag_lead_us = -1.0;
  real   watchdog_us = WATCHDOG_US;

  // Amplitude and settling seen as each window opens
  bit    show_windows = 1'b0;
  real   worst_amplitude = 0.0;
  int    coarse_wait_min = 1 << 30;
  int    coarse_wait_max = 0;
  int    fine_wait_min = 1 << 30;
  int    mid_wait_min = 1 << 30;
  int    tap_wait_min = 1 << 30;
  int    tap_wait_max = 0;
  int    windows_seen = 0;

  healq_loop_model dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .temp_c(temp_c), .varactor_scale(varactor_scale),
    .upper_scale(upper_scale), .pump_up_scale(pump_up_scale), .amplitude_time_scale(amplitude_time_scale),
    .fb_stopped(fb_stopped),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .clk_ref4(clk_ref4), .clk_fb4(clk_fb4), .bias_en(bias_en), .band(band), .hold(hold),
    .gain(gain), .gain_up(gain_up), .cp_en(cp_en), .icp(icp), .lane_en(lane_en),
    .locked(locked), .cal_fail(cal_fail), .drift(drift), .vctrl_hi(vctrl_hi),
    .vctrl_lo(vctrl_lo), .wide(wide), .vctrl(vctrl), .freq_hz(freq_hz)
  );

  assign searching = dut.ctrl.registers.searching;

  // Reference, held low during a gap
  always begin
    #(0.5e12 / fref_hz);
    ref_clk = ref_gap ? 1'b0 : !ref_clk;
  end

  always @(posedge locked) lock_rises++;
  always @(negedge locked) begin
    lock_falls++;
    loss_us       = now_us();
    drift_at_loss = drift;
  end

  // Time from the drift flag's rise to each search start, or -1 with the flag low
  always @(posedge searching) begin
    search_starts++;
    search_us    = now_us();
    flag_lead_us = drift ? search_us - drift_us : -1.0;
  end

  always @(posedge cp_en) begin
    cp_en_rises++;
    code_at_close = icp;
  end

  always @(posedge drift) drift_us = now_us();
  always @(negedge gain) gain_side = gain_up;
  always @(posedge bias_en) bias_us = now_us();

  // Record the settling time and the amplitude error as each search and gain window opens
  // The sequencer's timer counts from the last change of band or hold.
  always @(posedge dut.ctrl.window_run) begin
    real error;
    int  settle;
    error  = (dut.amplitude_v - dut.vco.AMPLITUDE_V) / dut.vco.AMPLITUDE_V;
    settle = int'(dut.ctrl.timer);
    if (dut.ctrl.state == FINE_COUNT || dut.ctrl.state == MID_COUNT
        || dut.ctrl.state == TAP_COUNT) begin
      windows_seen++;
      if ((error < 0.0 ? -error : error) > worst_amplitude)
        worst_amplitude = error < 0.0 ? -error : error;
      if (show_windows)
        $display("  window in state %0d, band %0d, opens %0d cycles after the last change, amplitude %0.2f %%, %0.2f MHz",
                 dut.ctrl.state, band, settle, 100.0 * error,
                 dut.vco.AM_FM_HZ_PER_V * (dut.amplitude_v - dut.vco.AMPLITUDE_V) / 1.0e6);
    end
    case (dut.ctrl.state)
      SAR_COUNT: begin
        if (settle < coarse_wait_min) coarse_wait_min = settle;
        if (settle > coarse_wait_max) coarse_wait_max = settle;
      end
      FINE_COUNT: if (settle < fine_wait_min) fine_wait_min = settle;
      MID_COUNT: begin
        gain_windows++;
        if (settle < mid_wait_min) mid_wait_min = settle;
      end
      TAP_COUNT: begin
        gain_windows++;
        if (settle < tap_wait_min) tap_wait_min = settle;
        if (settle > tap_wait_max) tap_wait_max = settle;
      end
      default: ;
    endcase
  end

  // Checks and waits

  task automatic expect_that(input bit ok, input string what);
    checks++;
    if (!ok) begin
      missed++;
      $display("  missed: %s", what);
    end
  endtask

  function automatic bit holds(input condition_t condition);
    case (condition)
      IS_LOCKED:    return locked;
      IS_UNLOCKED:  return !locked;
      IS_CAL_FAIL:  return cal_fail;
      IS_DRIFT:     return drift;
      IS_NO_DRIFT:  return !drift;
      IS_DONE:      return locked || cal_fail;
      default:      return 1'b0;
    endcase
  endfunction

  task automatic wait_until(input condition_t condition, input real limit_us, output bit met);
    real stop_ps;
    stop_ps = $realtime + limit_us * 1.0e6;
    met = holds(condition);
    while (!met && $realtime < stop_ps) begin
      #(POLL_PS);
      met = holds(condition);
    end
  endtask

  // Wait for a window of the given state to open
  task automatic wait_window(input logic [3:0] state, input logic [1:0] sar_bit, input real limit_us,
                             output bit met);
    real stop_ps;
    stop_ps = $realtime + limit_us * 1.0e6;
    met     = 1'b0;
    while (!met && $realtime < stop_ps) begin
      #(POLL_PS);
      met = dut.ctrl.state == state && dut.ctrl.window_run
            && (state != SAR_COUNT || dut.ctrl.sar_bit == sar_bit);
    end
  endtask

  task automatic wait_us(input real time_us);
    #(time_us * 1.0e6);
  endtask

  function automatic real now_us();
    return $realtime / 1.0e6;
  endfunction

  task automatic reg_read(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk_ref4) reg_addr = address;
    @(negedge clk_ref4) data = reg_rdata;
  endtask

  task automatic reg_write_word(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk_ref4) begin
      reg_addr  = address;
      reg_wdata = data;
      reg_write = 1'b1;
    end
    @(negedge clk_ref4) reg_write = 1'b0;
  endtask

  // Move the reference linearly to a new frequency
  task automatic ramp_reference(input real target_hz, input real time_us);
    real start_hz;
    int  steps;
    start_hz = fref_hz;
    steps    = int'(time_us * 10.0);
    for (int step = 1; step <= steps; step++) begin
      #(POLL_PS);
      fref_hz = start_hz + (target_hz - start_hz) * step / steps;
    end
  endtask

  // Reset, and write the quick amplitude wait once the logic has left reset
  // The clk_ref4 side leaves reset two edges after rst_n rises, and ignores writes before.
  task automatic start_loop();
    amplitude_time_scale = quick_amplitude ? QUICK_SCALE : 1.0;
    rst_n = 1'b0;
    #(200000.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_ref4);
    if (quick_amplitude)
      reg_write_word(AMPLITUDE_WAIT, QUICK_WAIT);
  endtask

  // Expected choices from the model's own curves

  function automatic real target_hz();
    return 32.0 * fref_hz;
  endfunction

  function automatic real model_hz(input int candidate, input real v);
    return osc_hz(candidate, v, temp_c, varactor_scale, upper_scale);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // vctrl less vmid where a band meets a target, by bisection over the supply
  // A band that cannot reach the target gets the whole supply, more than any band that can.
  // The function is kept out of line, because Verilator otherwise copies its loop into every call.
  function automatic real lock_offset_at(input int candidate, input real target, input real temp,
                                         input real scale, input real upper);
    /* verilator no_inline_task */
    real low, high, middle;
    low  = 0.0;
    high = VDD;
    if (target < osc_hz(candidate, low, temp, scale, upper) || target > osc_hz(candidate, high, temp, scale, upper))
      return VDD;
    for (int step = 0; step < 40; step++) begin
      middle = 0.5 * (low + high);
      if (osc_hz(candidate, middle, temp, scale, upper) < target)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high) - vmid();
  endfunction

  function automatic real lock_offset(input int candidate);
    return lock_offset_at(candidate, target_hz(), temp_c, varactor_scale, upper_scale);
  endfunction

  // A band within one fine count's worth of vctrl of the nearest in vctrl also counts as nearest
  function automatic bit nearest_band(input int candidate);
    real own, count_v;
    own     = magnitude(lock_offset(candidate));
    count_v = target_hz() / 1024.0 * 0.02
              / (model_hz(candidate, vmid() + 0.01) - model_hz(candidate, vmid() - 0.01));
    for (int other = 0; other < 8; other++) begin
      if (magnitude(lock_offset(other)) < own - count_v)
        return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic real expected_kvco_count(input int chosen);
    real mid, tap;
    mid = model_hz(chosen, vmid());
    tap = model_hz(chosen, gain_tap(mid < target_hz()));
    return (mid < target_hz() ? tap - mid : mid - tap) / target_hz() * 4096.0;
  endfunction

  function automatic int best_code(input real kvco_count);
    real best, difference;
    int  code;
    best = 1.0e30;
    code = 0;
    for (int k = 0; k < 8; k++) begin
      difference = kvco_count * real'(ICP_UA[8*k +: 8]) - real'(GAIN_TARGET);
      difference = difference < 0.0 ? -difference : difference;
      if (difference < best) begin
        best = difference;
        code = k;
      end
    end
    return code;
  endfunction

  // Codes that a Kvco count within one count of the model's own would pick
  // Codes lie about five counts apart, so the two ends and the middle cover every choice.
  function automatic logic [7:0] expected_codes(input int chosen);
    logic [7:0] codes;
    real        kvco_count;
    kvco_count = expected_kvco_count(chosen);
    codes      = '0;
    codes[best_code(kvco_count - 1.0)] = 1'b1;
    codes[best_code(kvco_count)]       = 1'b1;
    codes[best_code(kvco_count + 1.0)] = 1'b1;
    return codes;
  endfunction

  function automatic bit near(input int a, input int b, input int tolerance);
    return (a > b ? a - b : b - a) <= tolerance;
  endfunction

  // Lock and hold for 40 us with the expected band and code
  task automatic check_lock(input real limit_us);
    bit          met;
    logic [15:0] status, count, kvco;
    int          falls;
    wait_until(IS_LOCKED, limit_us, met);
    expect_that(met, $sformatf("locked within %0.0f us", limit_us));
    if (met)
      $display("  locked at %0.1f us in band %0d, code %0d, vctrl %0.3f V", now_us(), band, icp, vctrl);
    expect_that(!cal_fail, "cal_fail low");
    expect_that(nearest_band(int'(band)), $sformatf("band %0d nearest %0.4f GHz in vctrl, %0.1f mV from vmid",
                                                    band, target_hz() / 1.0e9,
                                                    1.0e3 * lock_offset(int'(band))));
    reg_read(3'd4, kvco);
    expect_that(gain_side == (model_hz(int'(band), vmid()) < target_hz()),
                "gain tap on the lock point's side");
    expect_that(near(int'(kvco), int'(expected_kvco_count(int'(band))), 2),
                $sformatf("Kvco count %0d within two of %0.1f", kvco, expected_kvco_count(int'(band))));
    expect_that(expected_codes(int'(band))[icp],
                $sformatf("pump code %0d, expected one of %08b", icp, expected_codes(int'(band))));
    expect_that(windows_seen > 0 && worst_amplitude < 0.001,
                $sformatf("amplitude within 0.1 %% of rest as each fine and gain window opened, worst %0.3f %%",
                          100.0 * worst_amplitude));
    falls = lock_falls;
    wait_us(40.0);
    expect_that(lock_falls == falls && locked, "lock held for 40 us");
    expect_that(!drift, "no drift flag at the lock point");
    reg_read(3'd2, status);
    reg_read(3'd3, count);
    expect_that(status[0] == locked && status[6:4] == band && status[10:8] == icp,
                "status register agrees with the outputs");
    expect_that(near(int'(count), 256, 1), $sformatf("last count %0d within one of 256", count));
    expect_that(freq_hz > target_hz() * 0.999 && freq_hz < target_hz() * 1.001,
                $sformatf("oscillator at %0.4f GHz, 32 fref", freq_hz / 1.0e9));
  endtask

  task automatic check_parked();
    expect_that(!locked && hold && !gain && !cp_en, "parked at vmid with the pump off");
    expect_that(lock_rises == 0, "never locked");
  endtask

  // Cases

  task automatic case_lock(input real reference_hz);
    fref_hz = reference_hz;
    start_loop();
    check_lock(400.0);
  endtask

  task automatic case_between_bands();
    real  step, largest, midpoint;
    int   lower;
    largest = 0.0;
    lower   = 0;
    for (int b = 0; b < 7; b++) begin
      step     = osc_hz(b + 1, vmid(), ROOM_C, 1.0, 1.0) - osc_hz(b, vmid(), ROOM_C, 1.0, 1.0);
      midpoint = 0.5 * (osc_hz(b + 1, vmid(), ROOM_C, 1.0, 1.0) + osc_hz(b, vmid(), ROOM_C, 1.0, 1.0));
      if (step > largest + 1.0e3 && midpoint >= 32.0 * 243.75e6 && midpoint <= 32.0 * 256.25e6) begin
        largest = step;
        lower   = b;
      end
    end
    fref_hz = (osc_hz(lower + 1, vmid(), ROOM_C, 1.0, 1.0) + osc_hz(lower, vmid(), ROOM_C, 1.0, 1.0)) / 64.0;
    $display("  reference %0.4f MHz, halfway between bands %0d and %0d", fref_hz / 1.0e6, lower,
             lower + 1);
    start_loop();
    check_lock(400.0);
  endtask

  task automatic case_cal_fail_reference();
    bit met;
    fref_hz = 275.0e6;
    start_loop();
    wait_until(IS_CAL_FAIL, 400.0, met);
    expect_that(met, "cal_fail within 400 us at 275 MHz");
    if (met)
      $display("  cal_fail at %0.1f us in band %0d", now_us(), band);
    wait_us(20.0);
    check_parked();
    expect_that(cp_en_rises == 0, "pump never enabled");
  endtask

  task automatic case_cal_fail_gain();
    bit          met;
    logic [15:0] kvco;
    fref_hz        = 250.0e6;
    varactor_scale = 0.25;
    start_loop();
    wait_until(IS_CAL_FAIL, 400.0, met);
    expect_that(met, "cal_fail within 400 us with a quarter of the tuning slope");
    reg_read(3'd4, kvco);
    if (met)
      $display("  cal_fail at %0.1f us, Kvco count %0d", now_us(), kvco);
    expect_that(kvco > 0 && kvco < 20, $sformatf("Kvco count %0d measured and small", kvco));
    wait_us(20.0);
    check_parked();
    expect_that(cp_en_rises == 0, "pump never enabled");
  endtask

  // Stop clk_fb4 in a window, expect cal_fail, then restart and search again
  task automatic case_fb_stop(input bit in_gain);
    bit met;
    fref_hz = 250.0e6;
    start_loop();
    if (in_gain) begin
      wait_window(TAP_COUNT, 2'd0, 400.0, met);
      wait_us(20.0);
    end else begin
      wait_window(SAR_COUNT, 2'd1, 400.0, met);
      wait_us(1.0);
    end
    expect_that(met, "reached the window to stop clk_fb4 in");
    fb_stopped = 1'b1;
    $display("  clk_fb4 stopped at %0.1f us in state %0d", now_us(), dut.ctrl.state);
    wait_until(IS_CAL_FAIL, 400.0, met);
    expect_that(met, "cal_fail within 400 us of the stop");
    if (met)
      $display("  cal_fail at %0.1f us", now_us());
    expect_that(cp_en_rises == 0, "pump never enabled with a stopped clk_fb4");
    check_parked();
    fb_stopped = 1'b0;
    wait_us(5.0);
    reg_write_word(3'd0, 16'h00f9);
    wait_us(1.0);
    expect_that(!cal_fail, "cal_fail cleared by a forced search");
    check_lock(400.0);
  endtask

  // Ramp the reference past the band's reach, so that the loop slips slowly
  // Every band reaches about 500 MHz past vmid at the rail, so the case starts at the bottom
  // of the reference range and its slip leaves the range.
  task automatic case_slipping();
    bit   met;
    int   first_band, loss_count;
    real  slip_hz;
    fref_hz = 243.75e6;
    start_loop();
    check_lock(400.0);
    first_band = int'(band);
    slip_hz    = (model_hz(first_band, VDD) + 25.0e6) / 32.0;
    $display("  ramping the reference to %0.4f MHz, 25 MHz past band %0d at the rail",
             slip_hz / 1.0e6, first_band);
    ramp_reference(slip_hz, 80.0);
    wait_until(IS_UNLOCKED, 100.0, met);
    loss_count = int'(dut.ctrl.last_count);
    expect_that(met, "loss of lock within 100 us of the end of the ramp");
    if (met)
      $display("  lock lost at %0.1f us, last count %0d, drift flag %0d", loss_us, loss_count,
             drift_at_loss);
    expect_that(near(loss_count, 256, 2), "lost on wide pulses while the count stayed within two");
    wait_until(IS_LOCKED, 400.0, met);
    expect_that(met && search_starts == 2, "searched again and relocked within 400 us");
    expect_that(drift_at_loss && search_us - loss_us < 1.0, "drift flag at the loss started the search");
    if (met)
      $display("  relocked at %0.1f us in band %0d, code %0d", now_us(), band, icp);
    expect_that(int'(band) > first_band && nearest_band(int'(band)), "relocked in the nearest band above");
    expect_that(!cal_fail, "cal_fail low");
  endtask

  // Move the lock point past vhi and back; the flag must change nothing
  task automatic case_drift_in_lock();
    bit   met;
    int   first_band, first_code, falls, searches;
    real  drift_hz;
    fref_hz = 250.0e6;
    start_loop();
    check_lock(400.0);
    first_band = int'(band);
    first_code = int'(icp);
    falls      = lock_falls;
    searches   = search_starts;
    drift_hz   = model_hz(first_band, vmid() + 0.3 * VDD / 1.2) / 32.0;
    ramp_reference(drift_hz, 40.0);
    wait_until(IS_DRIFT, 60.0, met);
    expect_that(met, "drift flag with vctrl past vhi");
    if (met)
      $display("  drift flag at %0.1f us with vctrl %0.3f V", now_us(), vctrl);
    wait_us(60.0);
    expect_that(locked && lock_falls == falls, "lock held with the drift flag");
    expect_that(int'(band) == first_band && int'(icp) == first_code && search_starts == searches,
                "band, code and search unchanged");
    ramp_reference(250.0e6, 40.0);
    wait_until(IS_NO_DRIFT, 60.0, met);
    expect_that(met, "drift flag falls when vctrl returns");
    expect_that(locked && lock_falls == falls, "lock held through the return");
  endtask

  // Drop the reference for 1 us
  task automatic case_relock();
    bit met;
    int first_band, searches;
    fref_hz = 250.0e6;
    start_loop();
    check_lock(400.0);
    first_band = int'(band);
    searches   = search_starts;
    ref_gap    = 1'b1;
    wait_us(1.0);
    ref_gap = 1'b0;
    wait_until(IS_UNLOCKED, 20.0, met);
    expect_that(met, "loss of lock after a 1 us reference gap");
    if (met)
      $display("  lock lost at %0.1f us, drift flag %0d", loss_us, drift_at_loss);
    expect_that(!drift_at_loss, "no drift flag at the loss");
    wait_until(IS_LOCKED, 150.0, met);
    expect_that(met, "relocked within 150 us");
    if (met)
      $display("  relocked at %0.1f us in band %0d, %0d searches", now_us(), band,
             search_starts - searches);
    expect_that(int'(band) == first_band && search_starts == searches,
                "same band, no search without a drift flag");
    expect_that(!cal_fail, "cal_fail low");
  endtask

  // A dead up source from the start: one more search, then cal_fail
  task automatic case_lock_timeout();
    bit met;
    fref_hz       = 250.0e6;
    pump_up_scale = 0.0;
    start_loop();
    wait_until(IS_CAL_FAIL, 800.0, met);
    expect_that(met, "cal_fail within 800 us with the pump's up source dead");
    if (met)
      $display("  cal_fail at %0.1f us after %0d searches", now_us(), search_starts);
    expect_that(search_starts == 2, "exactly one more search after the first failed lock");
    wait_us(20.0);
    check_parked();
  endtask

  // The up source dies in lock; the search after the loss lands on the same band
  task automatic case_same_band();
    bit met;
    int first_band;
    fref_hz = 250.0e6;
    start_loop();
    check_lock(400.0);
    first_band    = int'(band);
    pump_up_scale = 0.0;
    wait_until(IS_UNLOCKED, 100.0, met);
    expect_that(met, "loss of lock within 100 us of the up source failing");
    if (met)
      $display("  lock lost at %0.1f us, drift flag %0d", loss_us, drift_at_loss);
    wait_until(IS_CAL_FAIL, 400.0, met);
    if (!drift_at_loss)
      $display("  drift flag after the loss, %0.2f us before the search", flag_lead_us);
    expect_that(search_starts == 2 && flag_lead_us >= 0.0
                && (drift_at_loss ? search_us - loss_us < 1.0 : flag_lead_us < 0.5),
                $sformatf("drift flag %s the loss started the search", drift_at_loss ? "at" : "after"));
    expect_that(met, "cal_fail within 400 us of the loss");
    if (met)
      $display("  cal_fail at %0.1f us in band %0d after %0d searches", now_us(), band, search_starts);
    expect_that(int'(band) == first_band && search_starts == 2,
                "no further search after the same band failed again");
  endtask

  // Fixed band and code from the registers
  task automatic case_registers();
    bit          met;
    logic [15:0] control;
    fref_hz = 256.25e6;
    start_loop();
    reg_read(3'd0, control);
    expect_that(control == 16'h00f1, $sformatf("control resets to 00f1, read %04h", control));
    reg_read(SEARCH_LIMITS, control);
    expect_that(control == {8'(SLOPE_RATIO), 2'b00, 6'(ERROR_LIMIT)},
                $sformatf("search limits reset to slope ratio %0d and error limit %0d, read %04h",
                          SLOPE_RATIO, ERROR_LIMIT, control));
    reg_write_word(3'd1, 16'h0025);
    reg_write_word(3'd0, 16'h00ff);
    wait_until(IS_LOCKED, 100.0, met);
    expect_that(met && band == 3'd5 && icp == 3'd2, "locked in band 5 with code 2 from the registers");
    expect_that(dut.ctrl.last_count == 14'd256 || near(int'(dut.ctrl.last_count), 256, 1),
                "lock windows counted");
    reg_write_word(3'd0, 16'h0000);
    wait_us(1.0);
    expect_that(!bias_en && !cp_en && lane_en == 4'd0 && !locked, "disable turns everything off");
  endtask

  // A short wait lets the search run while the amplitude still moves, and the reset value
  // then gives a clean lock with amp_ctrl at its own speed
  task automatic case_amplitude_wait();
    bit          met, wrong;
    logic [15:0] wait_value, kvco;
    string       outcome;
    quick_amplitude = 1'b0;
    show_windows    = 1'b1;
    fref_hz         = 250.0e6;
    watchdog_us     = 8000.0;
    start_loop();
    reg_write_word(AMPLITUDE_WAIT, 16'd1);
    wait_until(IS_DONE, 600.0, met);
    reg_read(3'd4, kvco);
    wrong = !met || cal_fail || !nearest_band(int'(band))
            || !near(int'(kvco), int'(expected_kvco_count(int'(band))), 2);
    outcome = cal_fail ? "cal_fail" : locked ? "locked" : "neither locked nor cal_fail";
    $display("  16-cycle wait: %s at %0.1f us in band %0d, Kvco count %0d against %0.1f", outcome,
             now_us(), band, kvco, expected_kvco_count(int'(band)));
    expect_that(wrong, "a 16-cycle wait misleads the band search or the gain calibration");
    expect_that(worst_amplitude > 0.01,
                $sformatf("amplitude %0.2f %% off rest at a fine or gain window with a 16-cycle wait",
                          100.0 * worst_amplitude));

    // Restart from reset with the reset value
    worst_amplitude = 0.0;
    windows_seen    = 0;
    start_loop();
    $display("  reset at %0.1f us, wait back at its reset value", now_us());
    reg_read(AMPLITUDE_WAIT, wait_value);
    expect_that(wait_value == AMPLITUDE_WAIT_RESET,
                $sformatf("amplitude wait resets to %0d, read %0d", AMPLITUDE_WAIT_RESET, wait_value));
    check_lock(6000.0);
  endtask

  // Read back the wait and check which windows it delays
  task automatic case_amplitude_wait_register();
    logic [15:0] wait_value;
    int          first_wait;
    fref_hz = 250.0e6;
    amplitude_time_scale = QUICK_SCALE;
    rst_n = 1'b0;
    #(200000.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_ref4);
    reg_read(AMPLITUDE_WAIT, wait_value);
    expect_that(wait_value == AMPLITUDE_WAIT_RESET,
                $sformatf("amplitude wait resets to %0d, read %0d", AMPLITUDE_WAIT_RESET, wait_value));
    reg_write_word(AMPLITUDE_WAIT, QUICK_WAIT);
    reg_read(AMPLITUDE_WAIT, wait_value);
    expect_that(wait_value == QUICK_WAIT, $sformatf("amplitude wait reads back %0d", wait_value));
    check_lock(400.0);
    first_wait = int'((search_us - bias_us) * fref_hz / 4.0e6);
    $display("  search %0d cycles after bias_en, coarse windows %0d to %0d cycles, fine %0d, vmid %0d, tap %0d",
             first_wait, coarse_wait_min, coarse_wait_max, fine_wait_min, mid_wait_min, tap_wait_max);
    expect_that(first_wait >= 16 * int'(QUICK_WAIT), "search starts after the wait from bias_en");
    expect_that(coarse_wait_min >= 96 && coarse_wait_max < 16 * int'(QUICK_WAIT),
                "coarse windows wait 96 cycles and not for the amplitude");
    expect_that(fine_wait_min >= 16 * int'(QUICK_WAIT), "both fine windows wait for the amplitude");
    expect_that(mid_wait_min >= 16 * int'(QUICK_WAIT), "the vmid window waits for the amplitude");
    expect_that(tap_wait_min >= 96 && tap_wait_max < 16 * int'(QUICK_WAIT),
                "the tap window waits 96 cycles and not for the amplitude");
  endtask

  // The bias_en flop leaves reset one edge after the state register
  task automatic case_reset_skew();
    fref_hz              = 250.0e6;
    amplitude_time_scale = QUICK_SCALE;
    force dut.ctrl.bias_en = 1'b0;
    rst_n = 1'b0;
    #(200000.0);
    rst_n = 1'b1;
    while (dut.ctrl.state == 4'd0) begin
      @(posedge clk_ref4);
      #(1.0);
    end
    release dut.ctrl.bias_en;
    $display("  state left OFF at %0.3f us, bias_en released one edge later", now_us());
    reg_write_word(AMPLITUDE_WAIT, QUICK_WAIT);
    expect_that(bias_en, "bias_en high one cycle after its late release");
    check_lock(400.0);
    if (cal_fail)
      $display("  cal_fail at %0.1f us with bias_en %0d", now_us(), bias_en);
  endtask

  // Disable and enable after a failed first lock; the new start gets two searches of its own
  task automatic case_disable_retry();
    bit met;
    int searches;
    fref_hz       = 250.0e6;
    pump_up_scale = 0.0;
    start_loop();
    while (search_starts < 2 && now_us() < 800.0)
      #(POLL_PS);
    expect_that(search_starts == 2, "a second search after the first failed lock");
    $display("  second search at %0.1f us, disable and enable", now_us());
    reg_write_word(3'd0, 16'h00f0);
    wait_us(1.0);
    expect_that(!bias_en && !cp_en, "disabled");
    searches = search_starts;
    reg_write_word(3'd0, 16'h00f1);
    wait_until(IS_CAL_FAIL, 1000.0, met);
    expect_that(met, "cal_fail within 1000 us of the enable");
    if (met)
      $display("  cal_fail at %0.1f us after %0d searches since the enable", now_us(),
               search_starts - searches);
    expect_that(search_starts - searches == 2, "two searches since the enable before cal_fail");
  endtask

  // Set the fixed code during the coarse search; the loop closes with the override code
  task automatic case_fixed_code_search();
    bit met;
    fref_hz = 250.0e6;
    start_loop();
    reg_write_word(3'd1, 16'h0064);
    wait_window(SAR_COUNT, 2'd1, 400.0, met);
    expect_that(met, "reached the second coarse window");
    reg_write_word(3'd0, 16'h00f5);
    $display("  fixed code 6 set at %0.1f us in state %0d", now_us(), dut.ctrl.state);
    wait_until(IS_LOCKED, 400.0, met);
    expect_that(met, "locked within 400 us");
    if (met)
      $display("  locked at %0.1f us in band %0d, pump on with code %0d, code %0d now", now_us(), band,
               code_at_close, icp);
    expect_that(!expected_codes(int'(band))[6], "the gain calibration would pick another code");
    expect_that(code_at_close == 3'd6 && icp == 3'd6, "pump on and locked with override code 6");
    expect_that(gain_windows == 0, $sformatf("gain calibration skipped, %0d gain windows", gain_windows));
    expect_that(nearest_band(int'(band)), "band from the search");
    expect_that(!cal_fail, "cal_fail low");
  endtask

  // A loss of lock with the drift flag low, then a reference that the band meets only past vhi,
  // so that the flag rises while the loop locks again
  task automatic case_drift_after_loss();
    bit  met;
    int  first_band, searches;
    real delay_us;
    fref_hz = 243.75e6;
    start_loop();
    check_lock(400.0);
    first_band = int'(band);
    searches   = search_starts;
    ref_gap    = 1'b1;
    wait_us(1.0);
    ref_gap = 1'b0;
    wait_until(IS_UNLOCKED, 20.0, met);
    expect_that(met && !drift_at_loss, "loss of lock with the drift flag low");
    fref_hz = model_hz(first_band, VHI_TRIP + 0.05) / 32.0;
    $display("  lock lost at %0.1f us, reference stepped to %0.4f MHz, band %0d 50 mV past vhi", loss_us,
             fref_hz / 1.0e6, first_band);
    wait_until(IS_DRIFT, 20.0, met);
    expect_that(met, "drift flag within 20 us of the step");
    while (search_starts == searches && now_us() < drift_us + 100.0)
      #(POLL_PS);
    delay_us = flag_lead_us;
    if (search_starts > searches)
      $display("  drift flag at %0.2f us, search %0.2f us later", drift_us, delay_us);
    else
      $display("  drift flag at %0.2f us, no search within 100 us, locked %0d in band %0d", drift_us,
               locked, band);
    expect_that(search_starts == searches + 1 && delay_us >= 0.0 && delay_us < 0.5,
                "search within 0.5 us of the drift flag");
    check_lock(400.0);
  endtask

  // Flatten the curves above vmid and program the slope ratio to match; at 32 fref 46 % of
  // the step above the band below, that band is nearer in frequency and the band above is
  // nearer in vctrl
  task automatic case_band_slope();
    int          lower;
    logic [15:0] limits;
    real         low_hz, high_hz;
    upper_scale = 0.6;
    temp_c      = ROOM_C;
    lower       = 0;
    for (int b = 0; b < 7; b++)
      if (osc_hz(b, vmid(), ROOM_C, 1.0, 1.0) < 32.0 * 255.9e6)
        lower = b;
    low_hz  = osc_hz(lower, vmid(), ROOM_C, 1.0, 1.0);
    high_hz = osc_hz(lower + 1, vmid(), ROOM_C, 1.0, 1.0);
    fref_hz = (low_hz + 0.46 * (high_hz - low_hz)) / 32.0;
    $display("  reference %0.4f MHz between bands %0d and %0d, %0.1f and %0.1f mV from vmid",
             fref_hz / 1.0e6, lower, lower + 1, 1.0e3 * lock_offset(lower),
             1.0e3 * lock_offset(lower + 1));
    expect_that(magnitude(lock_offset(lower + 1)) < magnitude(lock_offset(lower)),
                "the band above is nearer in vctrl");
    start_loop();
    reg_write_word(SEARCH_LIMITS, {8'(int'(0.6 * SLOPE_RATIO)), 2'b00, 6'(ERROR_LIMIT)});
    reg_read(SEARCH_LIMITS, limits);
    $display("  search limits written to %04h", limits);
    check_lock(400.0);
    expect_that(int'(band) == lower + 1, $sformatf("band %0d, the band above", band));
  endtask

  // Stop a case that runs past its time
  initial begin
    while (now_us() < watchdog_us)
      #(1.0e6);
    missed++;
    $display("  missed: case still running after %0.0f us", watchdog_us);
    $display("result %s checks=%0d missed=%0d assertions=%0d time_us=%0.1f", case_name, checks + 1,
             missed, assertion_failures, now_us());
    $finish;
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("no +case= given");
      $finish;
    end
    $display("case %s: starting with %s parameters", case_name, CORNER);
    case (case_name)
      "lock_243p75":          case_lock(243.75e6);
      "lock_250":             case_lock(250.0e6);
      "lock_256p25":          case_lock(256.25e6);
      "lock_between_bands":   case_between_bands();
      "cal_fail_reference":   case_cal_fail_reference();
      "cal_fail_gain":        case_cal_fail_gain();
      "fb_stop_search":       case_fb_stop(1'b0);
      "fb_stop_gain":         case_fb_stop(1'b1);
      "slipping":             case_slipping();
      "drift_in_lock":        case_drift_in_lock();
      "relock":               case_relock();
      "lock_timeout":         case_lock_timeout();
      "same_band":            case_same_band();
      "registers":            case_registers();
      "amplitude_wait":       case_amplitude_wait();
      "amplitude_wait_register": case_amplitude_wait_register();
      "reset_skew":           case_reset_skew();
      "disable_retry":        case_disable_retry();
      "fixed_code_search":    case_fixed_code_search();
      "drift_after_loss":     case_drift_after_loss();
      "band_slope":           case_band_slope();
      "lock_cold_243p75": begin
        temp_c = TEMP_COLD;
        case_lock(243.75e6);
      end
      "lock_hot_256p25": begin
        temp_c = TEMP_HOT;
        case_lock(256.25e6);
      end
      default: begin
        $display("unknown case %s", case_name);
        $finish;
      end
    endcase
    $display("result %s checks=%0d missed=%0d assertions=%0d time_us=%0.1f", case_name, checks,
             missed, assertion_failures, now_us());
    $finish;
  end

endmodule
