`timescale 1ps / 1fs

module slicer
  import model_pkg::*;
#(
  parameter int INDEX = S_D0
) (
  input  logic       clk,
  input  logic [6:0] trim,
  input  logic [3:0] level,
  input  real        extra_offset,
  output logic       d
);

  real v;
  real threshold;

  initial d = 1'b0;

  // the decision is taken as the clock rises; its own delay is left out, because the demux takes it
  // about 1.2 ns later and 0.8 ns before the next one
  always @(posedge clk) begin
    threshold = slicer_offset[INDEX] + extra_offset + trim_gain[INDEX] * $signed(trim);
    if (INDEX == S_MON) threshold += ladder[level];
    v = ctle_at($realtime) + noise_rms[boost] * gauss();
    d = v > threshold;
  end

endmodule
