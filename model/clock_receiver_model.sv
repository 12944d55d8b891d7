// Real-number model of the clock receiver, its parameters read from a file of block-bench figures.
`timescale 1ps/1fs

module clock_receiver_model (
  input  real  photocurrent,  // A, from inb to in
  input  logic en,
  output logic out,
  output real  vin,           // V
  output real  tune           // V
);
  // PARAMETERS
  // The built-in values are the plan's budgets, for benches that run the model without block figures.
  real vdd = 1.2;
  real input_capacitance = 25.0e-15;
  real input_resistance = 150.0e3;
  real rest_voltage = -0.02;
  real knee_voltage = 0.6;
  real trough_voltage = -0.4;
  real offset = 0.0;
  real delay = 170.0e-12;
  real tune_capacitance = 0.4e-12;
  real tune_step = 0.025;
  real tune_low = 0.0;
  real tune_high = 1.2;
  real tune_start = 0.0;  // share of vdd

  localparam int SCALARS = 13;

  string path;
  reg [8*32-1:0] name;  // parameter name, as text
  int file;
  int fields;
  int found;
  int reset_count;
  int up_count;
  int down_count;
  real value;
  real overdrive;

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
    .tune(tune), .current(reset_current)
  );

  charge_pump charge_pump (
    .out(out), .en(en), .capacitance(tune_capacitance), .low_limit(tune_low),
    .high_limit(tune_high), .tune(tune)
  );

  // LOADING
  initial begin
    reset_count = 0;
    up_count = 0;
    down_count = 0;
    if ($value$plusargs("model_parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "cannot open model parameters %s", path);
      found = 0;
      while (!$feof(file)) begin
        fields = $fscanf(file, "%s %f\n", name, value);
        if (fields == 2) begin
          if (reset_count == reset_pair.current_table.SIZE || up_count == reset_pair.current_table.SIZE
              || down_count == reset_pair.current_table.SIZE)
            $fatal(1, "a table in %s is longer than %0d points", path, reset_pair.current_table.SIZE);
          case (name)
            "vdd": vdd = value;
            "input_capacitance": input_capacitance = value;
            "input_resistance": input_resistance = value;
            "rest_voltage": rest_voltage = value;
            "knee_voltage": knee_voltage = value;
            "trough_voltage": trough_voltage = value;
            "offset": offset = value;
            "delay": delay = value;
            "tune_capacitance": tune_capacitance = value;
            "tune_step": tune_step = value;
            "tune_low": tune_low = value;
            "tune_high": tune_high = value;
            "reset_current": begin
              reset_pair.current_table.points[reset_count] = value;
              reset_count = reset_count + 1;
            end
            "up_current": begin
              charge_pump.up_table.points[up_count] = value;
              up_count = up_count + 1;
            end
            "down_current": begin
              charge_pump.down_table.points[down_count] = value;
              down_count = down_count + 1;
            end
            default: $fatal(1, "unknown model parameter %s in %s", name, path);
          endcase
          if (name != "reset_current" && name != "up_current" && name != "down_current")
            found = found + 1;
        end else if (fields != -1) begin
          $fatal(1, "unreadable line in model parameters %s", path);
        end
      end
      $fclose(file);
      if (found != SCALARS - 1)
        $fatal(1, "%0d model parameters in %s, %0d expected", found, path, SCALARS - 1);
      if (reset_count < 2 || up_count != reset_count || down_count != reset_count)
        $fatal(1, "tables of %0d, %0d and %0d points in %s", reset_count, up_count, down_count, path);
    end else begin
      // plan: 32 uA of reset current near 0.72 V, 16 uA pump sources
      tune_step = 0.05;
      reset_count = 25;
      up_count = 25;
      down_count = 25;
      for (int point = 0; point < 25; point++) begin
        overdrive = point * tune_step > 0.3 ? point * tune_step - 0.3 : 0.0;
        reset_pair.current_table.points[point] = 260.0e-6 * overdrive * overdrive / (1.0 + overdrive);
        charge_pump.up_table.points[point] = point < 24 ? 16.0e-6 : 0.0;
        charge_pump.down_table.points[point] = point > 0 ? 16.0e-6 : 0.0;
      end
    end
    if ($value$plusargs("tune_start=%f", value))
      tune_start = value;

    reset_pair.current_table.step = tune_step;
    reset_pair.current_table.count = reset_count;
    charge_pump.up_table.step = tune_step;
    charge_pump.up_table.count = up_count;
    charge_pump.down_table.step = tune_step;
    charge_pump.down_table.count = down_count;

    // initial state
    charge_pump.tune = tune_start * vdd;
    input_node.vin = rest_voltage;
  end
endmodule
