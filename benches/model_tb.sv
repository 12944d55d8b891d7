// Model run that matches the receiver bench: 80 input cycles, enable at 1 ns.
`timescale 1ps/1fs

module model_tb;
  localparam real FIRST_PULSE = 200.0;  // ps
  localparam real ENABLE = 1025.0;      // ps, where the bench's enable ramp crosses vdd/2

  real frequency = 1.0e9;
  real peak = 40.0e-6;
  logic light = 1'b0;
  logic en = 1'b0;
  real current;
  logic pulse;
  logic out;
  real vin;
  real tune;
  string path;
  int file;

  photocurrent_source source (
    .frequency(frequency), .peak(peak), .light(light), .current(current), .pulse(pulse)
  );

  clock_receiver_model receiver (
    .photocurrent(current), .en(en), .out(out), .vin(vin), .tune(tune)
  );

  initial begin
    if ($value$plusargs("frequency=%f", frequency) && frequency <= 0.0)
      $fatal(1, "+frequency must be positive");
    if ($value$plusargs("peak=%f", peak) && peak < 0.0)
      $fatal(1, "+peak must not be negative");
    if (!$value$plusargs("waveforms=%s", path))
      $fatal(1, "no +waveforms=FILE");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);
    $fdisplay(file, "time light en out tune vin");

    #(FIRST_PULSE) light = 1'b1;
    #(ENABLE - FIRST_PULSE) en = 1'b1;
    #(FIRST_PULSE + 81.5e12 / frequency - ENABLE);
    $fclose(file);
    $finish;
  end

  // WAVEFORMS
  always #1 $fdisplay(file, "%.6e %0d %0d %0d %.6e %.6e", $realtime * 1.0e-12, pulse, en, out, tune, vin);
endmodule
