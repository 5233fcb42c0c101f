// Feedback divider model

module healq_fb_divider_model #(
  parameter real TICK_PS = 250.0
) (
  input  real  freq_hz,
  input  logic stopped,
  output logic fb,
  output logic clk_fb4
);

  import healq_model_pkg::*;

  real  phase = 0.0;
  real  last_ps = 0.0;
  real  last_hz = 0.0;
  real  wait_ps;
  real  now_ps;
  int   toggles = 0;
  real  fb_rise_ps = -1.0;
  real  cycles;
  logic steady = 1'b0;

  initial begin
    fb      = 1'b0;
    clk_fb4 = 1'b0;
  end

  // Integrate the oscillator phase and toggle every 16 cycles
  // Phase advances with the mean of the frequency at both ends of each step, and a step
  // never passes the next predicted edge, so each edge lands within a small part of a cycle.
  // A frequency that held still over the last step may run to the next edge in one step.
  always begin
    if (last_hz > 0.0 && !stopped)
      wait_ps = (16.0 - phase) / last_hz * 1.0e12;
    else
      wait_ps = TICK_PS;
    if (wait_ps > TICK_PS && !steady)
      wait_ps = TICK_PS;
    if (wait_ps < 0.001)
      wait_ps = 0.001;
    #(wait_ps);

    now_ps = $realtime;
    if (!stopped)
      phase += 0.5 * (last_hz + freq_hz) * (now_ps - last_ps) * 1.0e-12;
    last_ps = now_ps;
    steady  = !stopped && freq_hz == last_hz;
    last_hz = stopped ? 0.0 : freq_hz;

    if (stopped || last_hz == 0.0)
      fb_rise_ps = -1.0;

    if (phase >= 16.0 - 1.0e-6) begin
      phase -= 16.0;
      fb = !fb;
      toggles++;
      if (toggles % 4 == 0)
        clk_fb4 = !clk_fb4;

      // Check each period against 32 cycles of the present frequency
      if (fb) begin
        if (fb_rise_ps >= 0.0) begin
          cycles = (now_ps - fb_rise_ps) * 1.0e-12 * freq_hz;
          if (cycles < 28.0 || cycles > 36.0)
            model_error($sformatf("feedback period of %0.2f cycles", cycles));
        end
        fb_rise_ps = now_ps;
      end
    end
  end

endmodule
