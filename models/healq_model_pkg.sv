// Shared model functions

package healq_model_pkg;

  import healq_corner_pkg::*;

  int assertion_failures = 0;

  // Count and report a failed model assertion
  function automatic void model_error(input string text);
    assertion_failures++;
    $display("assertion failed at %0.3f us: %s", $realtime / 1.0e6, text);
  endfunction

  function automatic real vmid();
    return VDD / 2.0;
  endfunction

  function automatic real gain_tap(input logic up);
    return up ? vmid() + 0.12 * VDD / 1.2 : vmid() - 0.12 * VDD / 1.2;
  endfunction

  // Oscillator frequency from band, vctrl and temperature
  // The tuning curves are interpolated linearly between the two temperature ends. upper_scale
  // scales the curve above vmid only, for cases whose slopes differ from side to side.
  function automatic real osc_hz(input int band, input real vctrl, input real temp_c,
                                 input real varactor_scale, input real upper_scale);
    real dv, scale, cold, hot, weight;
    dv     = vctrl - vmid();
    scale  = dv > 0.0 ? varactor_scale * upper_scale : varactor_scale;
    cold   = F0_COLD[band] + scale * (F1_COLD[band] * dv + F2_COLD[band] * dv * dv);
    hot    = F0_HOT[band] + scale * (F1_HOT[band] * dv + F2_HOT[band] * dv * dv);
    weight = (temp_c - TEMP_COLD) / (TEMP_HOT - TEMP_COLD);
    return cold + weight * (hot - cold);
  endfunction

endpackage
