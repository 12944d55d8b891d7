// Reset current of the sink on in against tune.
`timescale 1ps/1fs

module reset_pair (
  input  real tune,        // V
  input  real threshold,   // V
  input  real gain,        // A/V^2
  input  real saturation,  // 1/V, high-overdrive roll-off
  output real current      // A
);
  real overdrive;

  // I = k u^2 / (1 + theta u), u = tune - V_t
  always @(tune or threshold or gain or saturation) begin
    overdrive = tune > threshold ? tune - threshold : 0.0;
    current = gain * overdrive * overdrive / (1.0 + saturation * overdrive);
  end
endmodule
