// Differential input voltage of the integrate-and-reset front end.
`timescale 1ps/1fs

module input_node (
  input  real  photocurrent,    // A
  input  logic reset,           // reset pair closed
  input  real  reset_current,   // A
  input  real  capacitance,     // F, differential
  input  real  resistance,      // ohm, differential input bias
  input  real  rest_voltage,    // V, where the input bias pulls vin with no light
  input  real  knee_voltage,    // V, photodiode forward conduction
  input  real  trough_voltage,  // V, least vin that the reset reaches
  output real  vin              // V, v(in) - v(inb)
);
  localparam real STEP = 1.0;  // ps

  real current;

  initial vin = 0.0;

  // C dvin/dt = i_pd - s I_reset - (vin - v_rest) / R
  always #(STEP) begin
    current = photocurrent - (reset ? reset_current : 0.0) - (vin - rest_voltage) / resistance;
    vin = vin + current * STEP * 1.0e-12 / capacitance;

    // photodiode knee and reset trough
    if (vin > knee_voltage)
      vin = knee_voltage;
    if (vin < trough_voltage)
      vin = trough_voltage;
  end
endmodule
