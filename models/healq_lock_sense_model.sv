// lock_sense model

module healq_lock_sense_model (
  input  logic up,
  input  logic dn,
  input  logic clear,
  output logic wide
);

  import healq_corner_pkg::WIDE_PS;

  logic pulse;
  logic mark = 1'b0;
  logic mark_seen = 1'b0;
  real  rise_ps = 0.0;

  assign pulse = up || dn;

  always @(posedge pulse)
    rise_ps = $realtime;

  // Mark a pulse that is still high WIDE_PS after it rose
  always @(posedge pulse) begin
    #(WIDE_PS);
    if (pulse && $realtime - rise_ps >= WIDE_PS - 0.5)
      mark = !mark;
  end

  // Sticky flag, held low by clear
  initial wide = 1'b0;

  always @(mark or clear) begin
    if (clear)
      wide = 1'b0;
    else if (mark != mark_seen)
      wide = 1'b1;
    mark_seen = mark;
  end

endmodule
