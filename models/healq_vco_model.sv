// Oscillator model

module healq_vco_model #(
  parameter real START_PS = 500000.0
) (
  input  logic       bias_en,
  input  logic [2:0] band,
  input  real        vctrl,
  input  real        temp_c,
  input  real        varactor_scale,
  output real        freq_hz
);

  import healq_model_pkg::*;

  logic running = 1'b0;

  // Start a fixed time after the bias, stop with it
  always @(bias_en) begin
    if (!bias_en) begin
      running = 1'b0;
    end else begin
      #(START_PS);
      running = bias_en;
    end
  end

  always @(running or band or vctrl or temp_c or varactor_scale) begin
    if (!running) begin
      freq_hz = 0.0;
    end else begin
      if ($isunknown(band))
        model_error("oscillator band is unknown");
      if (vctrl < 0.0 || vctrl > healq_corner_pkg::VDD)
        model_error($sformatf("vctrl %0.3f V outside the supply", vctrl));
      if (temp_c < healq_corner_pkg::TEMP_COLD || temp_c > healq_corner_pkg::TEMP_HOT)
        model_error($sformatf("temperature %0.1f C outside the tuning data", temp_c));
      freq_hz = osc_hz(int'(band), vctrl, temp_c, varactor_scale);
    end
  end

endmodule
