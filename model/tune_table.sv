// Current against tune, interpolated on a uniform grid that starts at 0 V.
`timescale 1ps/1fs

module tune_table (
  input  real tune,   // V
  output real value   // A
);
  localparam int SIZE = 128;

  real points [0:SIZE-1];  // A, one each step of tune
  int count = 0;
  real step = 0.025;       // V
  real position;
  int index;

  always @(tune or count or step) begin
    position = tune / step;
    if (count == 0) begin
      value = 0.0;
    end else if (position <= 0.0) begin
      value = points[0];
    end else if (position >= count - 1) begin
      value = points[count - 1];
    end else begin
      index = $rtoi(position);
      value = points[index] + (position - index) * (points[index + 1] - points[index]);
    end
  end
endmodule
