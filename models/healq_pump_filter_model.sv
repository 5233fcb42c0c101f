// Pump, filter and vctrl_ref model

module healq_pump_filter_model #(
  parameter real TICK_PS = 250.0,
  parameter real QUIET_TICK_PS = 2000.0
) (
  input  logic       up,
  input  logic       dn,
  input  logic       cp_en,
  input  logic [2:0] icp,
  input  logic       hold,
  input  logic       gain,
  input  logic       gain_up,
  input  real        up_scale,
  output real        vctrl
);

  import healq_model_pkg::*;
  import healq_corner_pkg::ICP_A, healq_corner_pkg::PUMP_MISMATCH, healq_corner_pkg::HEADROOM_V;
  import healq_corner_pkg::R_OHM, healq_corner_pkg::C1_F, healq_corner_pkg::C2_F;
  import healq_corner_pkg::HOLD_OHM, healq_corner_pkg::VDD;

  real  v = 0.0;
  real  vc1 = 0.0;
  real  current = 0.0;
  real  last_ps = 0.0;
  logic tick = 1'b0;
  logic quiet = 1'b0;
  logic [2:0] icp_closed;

  initial vctrl = 0.0;

  // Tick slowly while the pump is off and vctrl has come to rest
  // advance() is exact between events, so the tick only sets how often vctrl is refreshed.
  always begin
    #(quiet ? QUIET_TICK_PS : TICK_PS);
    tick = !tick;
  end

  // Pump current at the present vctrl, with the headroom roll-off near each rail
  function automatic real pump_current();
    real unit, up_part, dn_part;
    if (!cp_en || hold || gain)
      return 0.0;
    unit    = ICP_A[icp];
    up_part = up ? up_scale * (1.0 + PUMP_MISMATCH / 2.0) * rolloff(VDD - v) : 0.0;
    dn_part = dn ? (1.0 - PUMP_MISMATCH / 2.0) * rolloff(v) : 0.0;
    return unit * (up_part - dn_part);
  endfunction

  function automatic real rolloff(input real room);
    if (room <= 0.0)
      return 0.0;
    return room >= HEADROOM_V ? 1.0 : room / HEADROOM_V;
  endfunction

  // Advance the filter exactly over a step of constant current
  // While a hold or gain gate is on, vctrl follows its tap through the gate and R, and
  // C1 settles to the tap with (R + HOLD_OHM) C1.
  function automatic void advance(input real dt_s);
    real total, charge, diff, diff_end, tau, target;
    if (dt_s <= 0.0)
      return;
    if (hold || gain) begin
      target = hold ? vmid() : gain_tap(gain_up);
      vc1    = target + (vc1 - target) * $exp(-dt_s / ((R_OHM + HOLD_OHM) * C1_F));
      v      = target + (vc1 - target) * HOLD_OHM / (R_OHM + HOLD_OHM);
    end else begin
      total    = C1_F + C2_F;
      tau      = R_OHM * C1_F * C2_F / total;
      charge   = C2_F * v + C1_F * vc1 + current * dt_s;
      diff_end = current * R_OHM * C1_F / total;
      diff     = diff_end + (v - vc1 - diff_end) * $exp(-dt_s / tau);
      v        = (charge + C1_F * diff) / total;
      vc1      = (charge - C2_F * diff) / total;
    end
    if (v < 0.0) v = 0.0;
    if (v > VDD) v = VDD;
  endfunction

  always @(up or dn or cp_en or icp or hold or gain or gain_up or up_scale or tick) begin
    advance(($realtime - last_ps) * 1.0e-12);
    last_ps = $realtime;
    current = pump_current();
    quiet   = (!cp_en || hold || gain) && v - vctrl < 1.0e-7 && vctrl - v < 1.0e-7;
    vctrl   = v;
  end

  // Check the control contract of the logic
  always @(hold or gain) begin
    if (hold && gain)
      model_error("hold and gain are both on");
  end

  always @(posedge cp_en)
    icp_closed = icp;

  always @(icp) begin
    if (cp_en && icp !== icp_closed)
      model_error("pump code changed while the pump is on");
  end

endmodule
