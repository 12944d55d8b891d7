// Reset current of the sink on in against tune.
`timescale 1ps/1fs

module reset_pair (
  input  real tune,     // V
  output real current   // A
);
  // I_reset(tune) from the block bench, loaded by the top
  tune_table current_table (.tune(tune), .value(current));
endmodule
