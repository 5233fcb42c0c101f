// Oscillator model

module healq_vco_model #(
  parameter real START_PS = 500000.0,

  // Amplitude loop, from the Healq architecture plan until vco and vco_noise runs replace it
  // The loop crosses over at 1 to 4 kHz over the corners, so 2 kHz (80 us) stands for
  // typical, and a first-order loop reaches 1 % of its start error in 4.6 time constants.
  parameter real AMPLITUDE_V       = 0.8,       // rest amplitude, differential peak
  parameter real AMPLITUDE_TAU_PS  = 79.6e6,    // 1/(2 pi 2 kHz)
  parameter real AMPLITUDE_START   = 0.0,       // share of rest as the oscillator starts
  parameter real AMPLITUDE_BAND    = 0.025,     // open-loop change a band step, 2 to 3 %
  parameter real AM_FM_HZ_PER_V    = -200.0e6,  // 4 MHz of count bias from a 2.5 % step
  parameter real AMPLITUDE_TICK_PS = 10000.0
) (
  input  logic       bias_en,
  input  logic [2:0] band,
  input  real        vctrl,
  input  real        temp_c,
  input  real        varactor_scale,
  input  real        upper_scale,
  input  real        amplitude_time_scale,
  output real        freq_hz,
  output real        amplitude_v
);

  import healq_model_pkg::*;

  logic       running = 1'b0;
  logic [2:0] band_last = 3'd4;
  logic       scale_reported = 1'b0;
  real        decay;

  initial amplitude_v = 0.0;

  // Start a fixed time after the bias, stop with it
  always @(bias_en) begin
    if (!bias_en) begin
      running = 1'b0;
    end else begin
      #(START_PS);
      running = bias_en;
    end
  end

  // Amplitude from the start value toward rest
  // The loop's integrator holds the tail current through a band step, so the amplitude
  // first moves by the open-loop change and then settles back with the loop.
  always @(running) begin
    amplitude_v = running ? AMPLITUDE_START * AMPLITUDE_V : 0.0;
    band_last   = band;
  end

  always @(band) begin
    if (running && !$isunknown(band))
      amplitude_v += AMPLITUDE_BAND * AMPLITUDE_V * (real'(band) - real'(band_last));
    band_last = band;
  end

  // Settle toward rest every tick
  // An error below 1 nV is cleared, so that the frequency stops moving once settled.
  always begin
    #(AMPLITUDE_TICK_PS);
    if (running && amplitude_v != AMPLITUDE_V) begin
      if (amplitude_time_scale > 0.0) begin
        decay       = $exp(-AMPLITUDE_TICK_PS / (AMPLITUDE_TAU_PS * amplitude_time_scale));
        amplitude_v = AMPLITUDE_V + (amplitude_v - AMPLITUDE_V) * decay;
        if (amplitude_v > AMPLITUDE_V - 1.0e-9 && amplitude_v < AMPLITUDE_V + 1.0e-9)
          amplitude_v = AMPLITUDE_V;
      end else if (!scale_reported) begin
        model_error($sformatf("amplitude time scale %0.3f", amplitude_time_scale));
        scale_reported = 1'b1;
      end
    end
  end

  // Frequency from the tuning curves, moved by the amplitude's error
  always @(running or band or vctrl or temp_c or varactor_scale or upper_scale or amplitude_v) begin
    if (!running) begin
      freq_hz = 0.0;
    end else begin
      if ($isunknown(band))
        model_error("oscillator band is unknown");
      if (vctrl < 0.0 || vctrl > healq_corner_pkg::VDD)
        model_error($sformatf("vctrl %0.3f V outside the supply", vctrl));
      if (temp_c < healq_corner_pkg::TEMP_COLD || temp_c > healq_corner_pkg::TEMP_HOT)
        model_error($sformatf("temperature %0.1f C outside the tuning data", temp_c));
      freq_hz = osc_hz(int'(band), vctrl, temp_c, varactor_scale, upper_scale)
                + AM_FM_HZ_PER_V * (amplitude_v - AMPLITUDE_V);
    end
  end

endmodule
