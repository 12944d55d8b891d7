// Real-number model of the clock receiver, with its parameters read from a file of block figures.
`timescale 1ps/1fs

module clock_receiver_model (
  input  real  photocurrent,  // A, from inb to in
  input  logic en,
  output logic out,
  output real  vin,           // V
  output real  tune           // V
);
  // PARAMETERS
  // Built-in values are the plan's budgets, used when no file is given.
  real vdd = 1.2;
  real input_capacitance = 25.0e-15;
  real input_resistance = 150.0e3;
  real rest_voltage = -0.02;
  real knee_voltage = 0.6;
  real trough_voltage = -0.4;
  real offset = 0.0;
  real delay = 170.0e-12;
  real reset_threshold = 0.3;
  real reset_gain = 260.0e-6;
  real reset_saturation = 1.0;
  real up_current = 16.0e-6;
  real up_slope = 0.0;
  real down_current = 16.0e-6;
  real down_slope = 0.0;
  real pump_reference = 0.6;
  real tune_capacitance = 0.4e-12;
  real tune_low = 0.0;
  real tune_high = 1.2;
  real tune_start = 0.0;  // share of vdd

  localparam int COUNT = 19;

  string path;
  string name;
  int file;
  int fields;
  int found;
  real value;

  initial begin
    if ($value$plusargs("model_parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "cannot open model parameters %s", path);
      found = 0;
      while (!$feof(file)) begin
        fields = $fscanf(file, "%s %f\n", name, value);
        if (fields == 2) begin
          found = found + 1;
          case (name)
            "vdd": vdd = value;
            "input_capacitance": input_capacitance = value;
            "input_resistance": input_resistance = value;
            "rest_voltage": rest_voltage = value;
            "knee_voltage": knee_voltage = value;
            "trough_voltage": trough_voltage = value;
            "offset": offset = value;
            "delay": delay = value;
            "reset_threshold": reset_threshold = value;
            "reset_gain": reset_gain = value;
            "reset_saturation": reset_saturation = value;
            "up_current": up_current = value;
            "up_slope": up_slope = value;
            "down_current": down_current = value;
            "down_slope": down_slope = value;
            "pump_reference": pump_reference = value;
            "tune_capacitance": tune_capacitance = value;
            "tune_low": tune_low = value;
            "tune_high": tune_high = value;
            default: $fatal(1, "unknown model parameter %s in %s", name, path);
          endcase
        end else if (fields != -1) begin
          $fatal(1, "unreadable line in model parameters %s", path);
        end
      end
      $fclose(file);
      if (found != COUNT)
        $fatal(1, "%0d model parameters in %s, %0d expected", found, path, COUNT);
    end
    if ($value$plusargs("tune_start=%f", value))
      tune_start = value;
  end

  // BLOCKS
  real reset_current;

  input_node input_node (
    .photocurrent(photocurrent), .reset(out), .reset_current(reset_current),
    .capacitance(input_capacitance), .resistance(input_resistance), .rest_voltage(rest_voltage),
    .knee_voltage(knee_voltage), .trough_voltage(trough_voltage), .vin(vin)
  );

  front_end front_end (
    .vin(vin), .en(en), .offset(offset), .delay(delay), .out(out)
  );

  reset_pair reset_pair (
    .tune(tune), .threshold(reset_threshold), .gain(reset_gain), .saturation(reset_saturation),
    .current(reset_current)
  );

  charge_pump charge_pump (
    .out(out), .en(en), .start(tune_start * vdd), .up_current(up_current), .up_slope(up_slope),
    .down_current(down_current), .down_slope(down_slope), .reference(pump_reference),
    .capacitance(tune_capacitance), .low_limit(tune_low), .high_limit(tune_high), .tune(tune)
  );
endmodule
