// Window comparator model

module healq_window_cmp_model (
  input  real  vctrl,
  output logic hi,
  output logic lo
);

  import healq_model_pkg::*;
  import healq_corner_pkg::VLO_TRIP, healq_corner_pkg::VHI_TRIP;
  import healq_corner_pkg::HI_HYSTERESIS, healq_corner_pkg::LO_HYSTERESIS;

  initial begin
    hi = 1'b0;
    lo = 1'b0;
  end

  // Trip outward at vlo and vhi, release the hysteresis inside
  always @(vctrl) begin
    if (vctrl > VHI_TRIP)
      hi = 1'b1;
    else if (vctrl < VHI_TRIP - HI_HYSTERESIS)
      hi = 1'b0;
    if (vctrl < VLO_TRIP)
      lo = 1'b1;
    else if (vctrl > VLO_TRIP + LO_HYSTERESIS)
      lo = 1'b0;
    if (hi && lo)
      model_error("window comparator reports both trips");
  end

endmodule
