// Charge pump on the tune capacitor, steered by the output.
`timescale 1ps/1fs

module charge_pump (
  input  logic out,
  input  logic en,
  input  real  start,           // V, tune at time zero
  input  real  up_current,      // A at the reference tune
  input  real  up_slope,        // A/V, change of the up current with tune
  input  real  down_current,    // A at the reference tune
  input  real  down_slope,      // A/V
  input  real  reference,       // V, tune where the currents are given
  input  real  capacitance,     // F
  input  real  low_limit,       // V, tune range of the pump
  input  real  high_limit,      // V
  output real  tune             // V
);
  localparam real STEP = 1.0;  // ps

  real up;
  real down;
  real change;

  initial tune = start;

  // C_tune dtune/dt = s I_up - (1 - s) I_down
  always #(STEP) begin
    if (en) begin
      up = up_current + up_slope * (tune - reference);
      down = down_current + down_slope * (tune - reference);
      if (up < 0.0)
        up = 0.0;
      if (down < 0.0)
        down = 0.0;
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
