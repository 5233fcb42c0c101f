// Healq control logic

module healq_ctrl #(
  parameter int          BIAS_CYCLES          = 64,
  parameter int          SETTLE_CYCLES        = 96,
  parameter int          COARSE_CYCLES        = 256,
  parameter int          FINE_CYCLES          = 1024,
  parameter int          GAIN_CYCLES          = 4096,
  parameter int          LOCK_TIMEOUT         = 16,
  parameter int          DEBOUNCE             = 64,
  parameter logic [63:0] ICP_UA               = {8'd250, 8'd222, 8'd198, 8'd176,
                                                 8'd156, 8'd139, 8'd124, 8'd110},
  parameter logic [5:0]  ERROR_LIMIT_RESET    = 6'd12,
  parameter logic [7:0]  SLOPE_RATIO_RESET    = 8'd62,
  parameter logic [15:0] GAIN_TARGET_RESET    = 16'd7188,
  parameter logic [15:0] AMPLITUDE_WAIT_RESET = 16'd5000
) (
  input  logic        clk_ref4,
  input  logic        clk_fb4,
  input  logic        rst_n,
  input  logic        vctrl_hi,
  input  logic        vctrl_lo,
  input  logic        wide,

  input  logic [2:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  output logic        bias_en,
  output logic [2:0]  band,
  output logic        hold,
  output logic        gain,
  output logic        gain_up,
  output logic        cp_en,
  output logic [2:0]  icp,
  output logic        wide_clear,
  output logic [3:0]  lane_en,
  output logic        locked,
  output logic        cal_fail,
  output logic        drift
);

  localparam int WIDTH = 14;

  localparam logic signed [WIDTH+1:0] COARSE_TARGET = (WIDTH+2)'(COARSE_CYCLES);
  localparam logic signed [WIDTH+1:0] FINE_TARGET   = (WIDTH+2)'(FINE_CYCLES);
  localparam logic [7:0]              SLOPE_UNIT    = 8'd64;

  // Codes as read in the status register
  typedef enum logic [3:0] {
    OFF         = 4'd0,
    BIAS        = 4'd1,
    SEARCH      = 4'd2,
    SAR_SETTLE  = 4'd3,
    SAR_COUNT   = 4'd4,
    FINE_SETTLE = 4'd5,
    FINE_COUNT  = 4'd6,
    MID_SETTLE  = 4'd7,
    MID_COUNT   = 4'd8,
    TAP_SETTLE  = 4'd9,
    TAP_COUNT   = 4'd10,
    CODE        = 4'd11,
    CLOSE       = 4'd12,
    LOCKING     = 4'd13,
    LOCKED      = 4'd14,
    FAIL        = 4'd15
  } state_t;

  state_t state;
  logic   reset_ref_n;

  // Register fields
  logic        enable, fixed_band, fixed_code, search_request;
  logic [3:0]  lane_field;
  logic [2:0]  band_override, code_override;
  logic [5:0]  error_limit;
  logic [7:0]  slope_ratio;
  logic [15:0] gain_target;
  logic [15:0] amplitude_wait;

  // Window engine
  logic             window_start, window_run, window_ack, window_done, window_timed_out;
  logic [WIDTH-2:0] window_length;
  logic [WIDTH-1:0] fb_count, window_count;
  logic             window_idle;

  // Sequencer
  logic [19:0]       timer;
  logic [1:0]        sar_bit;
  logic              fine_index;
  logic [2:0]        fine_low;
  logic [WIDTH-1:0]  low_count, mid_count, last_count;
  logic [WIDTH-1:0]  kvco_count;
  logic [2:0]        code_index, best_code;
  logic              product_ready;
  logic [23:0]       product, best_difference;
  logic [4:0]        window_number;
  logic              good_window;
  logic [2:0]        wide_run;
  logic              retry, after_loss, lost;
  logic [2:0]        loss_band;
  logic              wide_sync;

  // Count differences
  logic signed [WIDTH+1:0] coarse_error, fine_error, low_error, kvco_signed;
  logic        [WIDTH:0]   fine_distance, low_distance, lock_distance;
  logic        [WIDTH:0]   multiplier_a;
  logic        [7:0]       multiplier_b;
  logic        [23:0]      multiplied, weighted_below;
  logic                    fine_wins;
  logic        [23:0]      difference;
  logic        [2:0]       sar_result, fine_pick;
  logic                    settled, amplitude_settled;

  // Assert reset at once, release on clk_ref4
  healq_sync reset_synchroniser (.clk(clk_ref4), .rst_n(rst_n), .d(1'b1), .q(reset_ref_n));

  healq_regs #(
    .ERROR_LIMIT_RESET(ERROR_LIMIT_RESET),
    .SLOPE_RATIO_RESET(SLOPE_RATIO_RESET),
    .GAIN_TARGET_RESET(GAIN_TARGET_RESET),
    .AMPLITUDE_WAIT_RESET(AMPLITUDE_WAIT_RESET)
  ) registers (
    .clk(clk_ref4), .rst_n(reset_ref_n),
    .addr(reg_addr), .write(reg_write), .wdata(reg_wdata), .rdata(reg_rdata),
    .enable(enable), .fixed_band(fixed_band), .fixed_code(fixed_code),
    .search_request(search_request), .lane_en(lane_field),
    .band_override(band_override), .code_override(code_override),
    .error_limit(error_limit), .slope_ratio(slope_ratio), .gain_target(gain_target),
    .amplitude_wait(amplitude_wait),
    .locked(locked), .searching(state >= SEARCH && state <= CODE), .cal_fail(cal_fail),
    .drift(drift), .band(band), .icp(icp), .state(state),
    .last_count(last_count), .kvco_count(kvco_count)
  );

  healq_fb_counter #(.WIDTH(WIDTH)) fb_counter (
    .clk_fb4(clk_fb4), .rst_n(rst_n), .run(window_run), .ack(window_ack), .count(fb_count)
  );

  healq_window #(.WIDTH(WIDTH)) window (
    .clk(clk_ref4), .rst_n(reset_ref_n), .start(window_start), .length(window_length),
    .ack(window_ack), .fb_count(fb_count), .run(window_run), .done(window_done),
    .timed_out(window_timed_out), .count(window_count)
  );

  healq_drift #(.DEBOUNCE(DEBOUNCE)) drift_monitor (
    .clk(clk_ref4), .rst_n(reset_ref_n), .vctrl_hi(vctrl_hi), .vctrl_lo(vctrl_lo), .drift(drift)
  );

  healq_sync wide_synchroniser (.clk(clk_ref4), .rst_n(reset_ref_n), .d(wide), .q(wide_sync));

  assign lane_en = bias_en ? lane_field : 4'b0000;

  // Window engine is idle between its done pulse and the next start
  always_ff @(posedge clk_ref4 or negedge reset_ref_n) begin
    if (!reset_ref_n)
      window_idle <= 1'b1;
    else if (window_start)
      window_idle <= 1'b0;
    else if (window_done)
      window_idle <= 1'b1;
  end

  // Count errors against each window's target
  assign coarse_error  = $signed({2'b00, window_count}) - COARSE_TARGET;
  assign fine_error    = $signed({2'b00, window_count}) - FINE_TARGET;
  assign low_error     = $signed({2'b00, low_count}) - FINE_TARGET;
  assign fine_distance = fine_error < 0 ? (WIDTH+1)'(-fine_error) : (WIDTH+1)'(fine_error);
  assign low_distance  = low_error < 0 ? (WIDTH+1)'(-low_error) : (WIDTH+1)'(low_error);
  assign lock_distance = coarse_error < 0 ? (WIDTH+1)'(-coarse_error) : (WIDTH+1)'(coarse_error);
  assign kvco_signed   = gain_up ? $signed({2'b00, window_count}) - $signed({2'b00, mid_count})
                                 : $signed({2'b00, mid_count}) - $signed({2'b00, window_count});
  assign difference    = product > {8'd0, gain_target} ? product - {8'd0, gain_target}
                                                       : {8'd0, gain_target} - product;
  assign sar_result    = coarse_error > 0 ? (band & ~(3'b001 << sar_bit)) : band;

  // One multiplier serves the pump code choice and the band choice, which never overlap
  assign multiplier_a = state == CODE ? (WIDTH+1)'(kvco_count) : fine_error < 0 ? low_distance : fine_distance;
  assign multiplier_b = state == CODE ? ICP_UA[8*code_index +: 8] : slope_ratio;
  assign multiplied   = 24'(multiplier_a) * 24'(multiplier_b);

  // Divide each count error by the slope on its side of vmid, so that the band nearer vmid in
  // vctrl wins. A band below the target locks above vmid. Both weights are multiplied by the
  // two slopes, which leaves the slope below vmid (SLOPE_UNIT, a shift) on an error below the
  // target and the slope above (slope_ratio) on an error above it. Errors of one sign share
  // one factor, so only errors of opposite sign need the multiplier, and then on one side only.
  assign weighted_below = 24'(fine_error < 0 ? fine_distance : low_distance) * 24'(SLOPE_UNIT);
  assign fine_wins      = (fine_error < 0) == (low_error < 0) ? fine_distance < low_distance
                        : fine_error < 0                      ? weighted_below < multiplied
                                                              : multiplied < weighted_below;
  assign fine_pick      = fine_wins ? fine_low + 1'b1 : fine_low;

  assign settled       = timer >= 20'(SETTLE_CYCLES - 1) && window_idle && !window_start;

  // amp_ctrl settles within about 1 ms of enable or of a band step, and the register counts
  // 16 cycles a step so that 16 bits reach past 1 ms at 64 MHz.
  assign amplitude_settled = timer >= {amplitude_wait, 4'b0000};

  always_ff @(posedge clk_ref4 or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      state           <= OFF;
      bias_en         <= 1'b0;
      band            <= 3'd4;
      hold            <= 1'b0;
      gain            <= 1'b0;
      gain_up         <= 1'b0;
      cp_en           <= 1'b0;
      icp             <= 3'd3;
      wide_clear      <= 1'b1;
      locked          <= 1'b0;
      cal_fail        <= 1'b0;
      timer           <= '0;
      window_start    <= 1'b0;
      window_length   <= '0;
      sar_bit         <= 2'd2;
      fine_index      <= 1'b0;
      fine_low        <= 3'd0;
      low_count       <= '0;
      mid_count       <= '0;
      last_count      <= '0;
      kvco_count      <= '0;
      code_index      <= '0;
      best_code       <= '0;
      product_ready   <= 1'b0;
      product         <= '0;
      best_difference <= '1;
      window_number   <= '0;
      good_window     <= 1'b0;
      wide_run        <= '0;
      retry           <= 1'b0;
      after_loss      <= 1'b0;
      lost            <= 1'b0;
      loss_band       <= 3'd0;
    end else begin
      window_start <= 1'b0;
      wide_clear   <= !cp_en;

      // The bias is on in every state but OFF, even if this flop left reset late
      bias_en <= enable;

      if (timer != '1)
        timer <= timer + 1'b1;
      if (window_done)
        last_count <= window_count;

      if (!enable) begin
        // Power down and forget every retry and loss
        state      <= OFF;
        hold       <= 1'b0;
        gain       <= 1'b0;
        cp_en      <= 1'b0;
        locked     <= 1'b0;
        cal_fail   <= 1'b0;
        band       <= 3'd4;
        retry      <= 1'b0;
        after_loss <= 1'b0;
        lost       <= 1'b0;
        loss_band  <= 3'd0;
      end else if (search_request && state != OFF && state != BIAS) begin
        // Restart the search on request
        state      <= SEARCH;
        cp_en      <= 1'b0;
        hold       <= 1'b1;
        gain       <= 1'b0;
        cal_fail   <= 1'b0;
        retry      <= 1'b0;
        after_loss <= 1'b0;
        lost       <= 1'b0;
      end else if (fixed_band && band != band_override && state >= SAR_SETTLE && state <= CODE) begin
        // Start again in the fixed band
        state <= SEARCH;
      end else begin
        // A fixed pump code applies in every state with the pump off
        if (fixed_code && !cp_en)
          icp <= code_override;

        case (state)
          OFF: begin
            timer <= '0;
            state <= BIAS;
          end

          // Wait for the bias and the amplitude loop
          BIAS: begin
            if (timer >= 20'(BIAS_CYCLES - 1) && amplitude_settled)
              state <= SEARCH;
          end

          // Open the loop at vmid and start from band 4
          // Every path into SEARCH turns the pump off a cycle earlier, so the band never
          // moves while the pump is on.
          SEARCH: begin
            locked   <= 1'b0;
            hold     <= 1'b1;
            gain     <= 1'b0;
            cp_en    <= 1'b0;
            timer    <= '0;
            sar_bit  <= 2'd2;
            lost     <= 1'b0;
            if (fixed_band) begin
              band  <= band_override;
              if (fixed_code)
                state <= CLOSE;
              else
                state <= MID_SETTLE;
            end else begin
              band  <= 3'd4;
              state <= SAR_SETTLE;
            end
          end

          // Successive approximation over 256-cycle windows
          SAR_SETTLE: begin
            if (settled) begin
              window_start  <= 1'b1;
              window_length <= (WIDTH-1)'(COARSE_CYCLES);
              state         <= SAR_COUNT;
            end
          end

          SAR_COUNT: begin
            if (window_done) begin
              timer <= '0;
              if (sar_bit == 2'd0) begin
                fine_low   <= sar_result == 3'd7 ? 3'd6 : sar_result;
                band       <= sar_result == 3'd7 ? 3'd6 : sar_result;
                fine_index <= 1'b0;
                state      <= FINE_SETTLE;
              end else begin
                band    <= sar_result | (3'b001 << (sar_bit - 1'b1));
                sar_bit <= sar_bit - 1'b1;
                state   <= SAR_SETTLE;
              end
            end
          end

          // Compare the two nearest bands over 1024-cycle windows
          // Each band step moves the open-loop amplitude, so both windows wait for amp_ctrl.
          FINE_SETTLE: begin
            if (settled && amplitude_settled) begin
              window_start  <= 1'b1;
              window_length <= (WIDTH-1)'(FINE_CYCLES);
              state         <= FINE_COUNT;
            end
          end

          FINE_COUNT: begin
            if (window_done) begin
              timer <= '0;
              if (!fine_index) begin
                low_count  <= window_count;
                band       <= fine_low + 1'b1;
                fine_index <= 1'b1;
                state      <= FINE_SETTLE;
              end else begin
                band <= fine_pick;
                if ((fine_pick == fine_low ? low_distance : fine_distance) > (WIDTH+1)'(error_limit))
                  state <= FAIL;
                else if (fixed_code)
                  state <= CLOSE;
                else
                  state <= MID_SETTLE;

                // A search after loss of lock that lands on the same band gets no second try
                if (after_loss && fine_pick == loss_band)
                  retry <= 1'b1;
              end
            end
          end

          // Count at vmid over 4096 cycles once the amplitude has settled in the chosen band
          MID_SETTLE: begin
            hold <= 1'b1;
            gain <= 1'b0;
            if (settled && amplitude_settled) begin
              window_start  <= 1'b1;
              window_length <= (WIDTH-1)'(GAIN_CYCLES);
              state         <= MID_COUNT;
            end
          end

          // Move to the gain tap on the lock point's side
          MID_COUNT: begin
            if (window_done) begin
              timer <= '0;
              if (window_timed_out) begin
                state <= FAIL;
              end else begin
                mid_count <= window_count;
                gain_up   <= window_count < WIDTH'(GAIN_CYCLES);
                hold      <= 1'b0;
                gain      <= 1'b1;
                state     <= TAP_SETTLE;
              end
            end
          end

          TAP_SETTLE: begin
            if (settled) begin
              window_start  <= 1'b1;
              window_length <= (WIDTH-1)'(GAIN_CYCLES);
              state         <= TAP_COUNT;
            end
          end

          TAP_COUNT: begin
            if (window_done) begin
              kvco_count <= kvco_signed[WIDTH-1:0];
              if (window_timed_out || kvco_signed <= 0) begin
                state <= FAIL;
              end else begin
                code_index      <= '0;
                product_ready   <= 1'b0;
                best_difference <= '1;
                state           <= CODE;
              end
            end
          end

          // Pick the pump code nearest the Icp.Kvco target
          CODE: begin
            product_ready <= !product_ready;
            if (!product_ready) begin
              product <= multiplied;
            end else begin
              if (difference < best_difference) begin
                best_difference <= difference;
                best_code       <= code_index;
              end
              code_index <= code_index + 1'b1;
              if (code_index == 3'd7) begin
                if (fixed_code) begin
                  state <= CLOSE;
                end else begin
                  icp <= difference < best_difference ? code_index : best_code;
                  if ((difference < best_difference ? difference : best_difference)
                      > {10'd0, gain_target[15:2]})
                    state <= FAIL;
                  else
                    state <= CLOSE;
                end
              end
            end
          end

          // Close the loop
          // A search restarted during a window reaches CLOSE before that window ends, and the
          // pump must not turn on in the cycle that loads a new fixed code, so CLOSE waits for both.
          CLOSE: begin
            if (window_idle && !(fixed_code && icp != code_override)) begin
              hold          <= 1'b0;
              gain          <= 1'b0;
              cp_en         <= 1'b1;
              window_number <= '0;
              good_window   <= 1'b0;
              wide_run      <= '0;
              timer         <= '0;
              state         <= LOCKING;
            end
          end

          // Two good 256-cycle windows in a row, or a failed lock after 16
          // A drift flag that rises after a loss of lock searches at once, as one
          // present at the loss does.
          LOCKING: begin
            if (lost && drift) begin
              lost       <= 1'b0;
              after_loss <= 1'b1;
              loss_band  <= band;
              cp_en      <= 1'b0;
              hold       <= 1'b1;
              state      <= SEARCH;
            end else if (window_idle && !window_start && !window_done) begin
              wide_clear    <= 1'b1;
              window_start  <= 1'b1;
              window_length <= (WIDTH-1)'(COARSE_CYCLES);
            end else if (window_done) begin
              window_number <= window_number + 1'b1;
              if (lock_distance <= 1 && !wide_sync) begin
                good_window <= 1'b1;
                if (good_window) begin
                  locked     <= 1'b1;
                  retry      <= 1'b0;
                  after_loss <= 1'b0;
                  lost       <= 1'b0;
                  wide_run   <= '0;
                  state      <= LOCKED;
                end
              end else begin
                good_window <= 1'b0;
              end
              if (!(lock_distance <= 1 && !wide_sync && good_window)
                  && window_number == 5'(LOCK_TIMEOUT - 1)) begin
                if (retry) begin
                  state <= FAIL;
                end else begin
                  retry <= 1'b1;
                  cp_en <= 1'b0;
                  hold  <= 1'b1;
                  state <= SEARCH;
                end
              end
            end
          end

          // Watch for a count two away, or wide pulses in four windows running
          LOCKED: begin
            if (window_idle && !window_start && !window_done) begin
              wide_clear    <= 1'b1;
              window_start  <= 1'b1;
              window_length <= (WIDTH-1)'(COARSE_CYCLES);
            end else if (window_done) begin
              wide_run <= wide_sync ? wide_run + 1'b1 : 3'd0;
              if (lock_distance > 2 || (wide_sync && wide_run == 3'd3)) begin
                locked        <= 1'b0;
                window_number <= '0;
                good_window   <= 1'b0;
                if (drift) begin
                  after_loss <= 1'b1;
                  loss_band  <= band;
                  cp_en      <= 1'b0;
                  hold       <= 1'b1;
                  state      <= SEARCH;
                end else begin
                  lost  <= 1'b1;
                  state <= LOCKING;
                end
              end
            end
          end

          // Park at vmid with the pump off
          FAIL: begin
            cal_fail <= 1'b1;
            locked   <= 1'b0;
            hold     <= 1'b1;
            gain     <= 1'b0;
            cp_en    <= 1'b0;
          end

          default: state <= OFF;
        endcase
      end
    end
  end

endmodule
