// Charge pump on the tune capacitor, steered by the output.
`timescale 1ps/1fs

module charge_pump (
  input  logic out,
  input  logic en,
  input  real  capacitance,  // F
  input  real  low_limit,    // V, tune range of the pump
  input  real  high_limit,   // V
  output real  tune          // V
);
  localparam real STEP = 1.0;  // ps

  real up;    // A
  real down;  // A
  real change;

  // I_up(tune) and I_down(tune) from the block bench, loaded by the top
  tune_table up_table (.tune(tune), .value(up));
  tune_table down_table (.tune(tune), .value(down));

  initial tune = 0.0;

  // C_tune dtune/dt = s I_up - (1 - s) I_down
  always #(STEP) begin
    if (en) begin
      change = (out ? up : -down) * STEP * 1.0e-12 / capacitance;

      // pump range
      if (change > 0.0 && tune + change > high_limit)
        change = tune < high_limit ? high_limit - tune : 0.0;
      if (change < 0.0 && tune + change < low_limit)
        change = tune > low_limit ? low_limit - tune : 0.0;
      tune = tune + change;
    end
  end
endmodule
