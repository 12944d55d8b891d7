// Photodiode current of the optical input: trapezoid pulses of 40 % duty with 30 ps edges.
`timescale 1ps/1fs

module photocurrent_source (
  input  real  frequency,  // Hz
  input  real  peak,       // A
  input  logic light,
  output real  current,    // A, from inb to in
  output logic pulse
);
  localparam real DUTY = 0.4;
  localparam real EDGE = 30.0;  // ps
  localparam real STEP = 1.0;   // ps

  real phase = 0.0;  // ps into the present period
  real period;
  real flat;

  initial begin
    current = 0.0;
    pulse = 1'b0;
  end

  // PULSE SHAPE
  always #(STEP) begin
    if (!light) begin
      phase = 0.0;
      current = 0.0;
    end else begin
      period = 1.0e12 / frequency;
      flat = DUTY * period - EDGE;
      if (phase < EDGE)
        current = peak * phase / EDGE;
      else if (phase < EDGE + flat)
        current = peak;
      else if (phase < 2.0 * EDGE + flat)
        current = peak * (2.0 * EDGE + flat - phase) / EDGE;
      else
        current = 0.0;
      phase = phase + STEP;
      if (phase >= period)
        phase = phase - period;
    end
    pulse = current > 0.5 * peak;
  end
endmodule
