`timescale 1ps / 1fs

module slicer
  import model_pkg::*;
#(
  parameter int INDEX = S_D0
) (
  input  logic       clk,
  input  longint     tag,
  input  logic [6:0] trim,
  input  logic [3:0] level,
  input  real        extra_offset,
  output logic [3:0] q
);

  real v;
  real threshold;

  initial q = '0;

  always @(posedge clk) begin
    threshold = slicer_offset[INDEX] + extra_offset + trim_gain[INDEX] * $signed(trim);
    if (INDEX == S_MON) threshold += ladder[level];
    v = ctle_at($realtime) + noise_rms * gauss();
    q[tag[1:0]] = v > threshold;
  end

endmodule
