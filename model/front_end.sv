// Gain stages and output buffer as a decision on vin after the loop delay.
`timescale 1ps/1fs

module front_end (
  input  real  vin,      // V
  input  logic en,
  input  real  offset,   // V, input where the output switches
  input  real  delay,    // s, input crossing to output edge
  output logic out
);
  logic decision;

  initial begin
    decision = 1'b0;
    out = 1'b0;
  end

  // s(t) = [vin(t - t_d) > offset]
  always @(vin or en)
    decision = en && (vin > offset);

  always @(decision)
    out <= #(delay * 1.0e12) decision;
endmodule
