// Loop model around healq_ctrl

module healq_loop_model (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  real         temp_c,
  input  real         varactor_scale,
  input  real         upper_scale,
  input  real         pump_up_scale,
  input  real         amplitude_time_scale,
  input  logic        fb_stopped,

  input  logic [2:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  output logic        clk_ref4,
  output logic        clk_fb4,
  output logic        bias_en,
  output logic [2:0]  band,
  output logic        hold,
  output logic        gain,
  output logic        gain_up,
  output logic        cp_en,
  output logic [2:0]  icp,
  output logic [3:0]  lane_en,
  output logic        locked,
  output logic        cal_fail,
  output logic        drift,
  output logic        vctrl_hi,
  output logic        vctrl_lo,
  output logic        wide,
  output real         vctrl,
  output real         freq_hz
);

  import healq_model_pkg::*;

  logic fb, up, dn, wide_clear;
  real  amplitude_v;
  logic [2:0] band_last;
  logic cp_en_last;

  healq_ctrl #(
    .ICP_UA(healq_corner_pkg::ICP_UA),
    .ERROR_LIMIT_RESET(6'(healq_corner_pkg::ERROR_LIMIT)),
    .SLOPE_RATIO_RESET(8'(healq_corner_pkg::SLOPE_RATIO)),
    .GAIN_TARGET_RESET(16'(healq_corner_pkg::GAIN_TARGET))
  ) ctrl (
    .clk_ref4(clk_ref4), .clk_fb4(clk_fb4), .rst_n(rst_n),
    .vctrl_hi(vctrl_hi), .vctrl_lo(vctrl_lo), .wide(wide),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .band(band), .hold(hold), .gain(gain), .gain_up(gain_up),
    .cp_en(cp_en), .icp(icp), .wide_clear(wide_clear), .lane_en(lane_en),
    .locked(locked), .cal_fail(cal_fail), .drift(drift)
  );

  healq_ref_divider_model ref_divider (.ref_clk(ref_clk), .clk_ref4(clk_ref4));

  healq_vco_model vco (
    .bias_en(bias_en), .band(band), .vctrl(vctrl), .temp_c(temp_c),
    .varactor_scale(varactor_scale), .upper_scale(upper_scale),
    .amplitude_time_scale(amplitude_time_scale),
    .freq_hz(freq_hz), .amplitude_v(amplitude_v)
  );

  healq_fb_divider_model fb_divider (
    .freq_hz(freq_hz), .stopped(fb_stopped), .fb(fb), .clk_fb4(clk_fb4)
  );

  healq_pfd_model #(.OVERLAP_PS(healq_corner_pkg::OVERLAP_PS)) pfd (
    .ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn)
  );

  healq_pump_filter_model pump_filter (
    .up(up), .dn(dn), .cp_en(cp_en), .icp(icp), .hold(hold), .gain(gain), .gain_up(gain_up),
    .up_scale(pump_up_scale), .vctrl(vctrl)
  );

  healq_window_cmp_model window_cmp (.vctrl(vctrl), .hi(vctrl_hi), .lo(vctrl_lo));

  healq_lock_sense_model lock_sense (.up(up), .dn(dn), .clear(wide_clear), .wide(wide));

  // Band moves only while the pump is off
  always @(posedge clk_ref4 or negedge rst_n) begin
    if (!rst_n) begin
      band_last  <= 3'd4;
      cp_en_last <= 1'b0;
    end else begin
      if (cp_en && cp_en_last && band != band_last)
        model_error($sformatf("band moved from %0d to %0d with the pump on", band_last, band));
      band_last  <= band;
      cp_en_last <= cp_en;
    end
  end

endmodule
