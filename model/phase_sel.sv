`timescale 1ps / 1fs

module phase_sel
  import model_pkg::*;
#(
  parameter int KIND = 0,
  parameter bit HALF = 1'b0
) (
  input  logic       ring,
  input  longint     cycle,
  input  logic       enable,
  input  logic [3:0] code,
  output logic       clk,
  output longint     tag
);

  localparam int DATA = 0;
  localparam int EDGE = 1;
  localparam int MONITOR = 2;

  // common delay that keeps every selector's delay positive, taken out by the cdr
  localparam real BASE_PS = 600.0;
  localparam real HIGH_PS = 250.0;

  logic trigger;
  real delay;
  longint launch_cycle;

  assign trigger = HALF ? !ring : ring;

  initial clk = 1'b0;

  always @(posedge trigger) begin
    if (enable) begin
      launch_cycle = cycle;
      case (KIND)
        DATA: delay = BASE_PS + phase_data_ps[code[2:0]];
        EDGE: delay = BASE_PS + phase_edge_ps;
        MONITOR: delay = BASE_PS + phase_mon_ps[code];
        default: $fatal(1, "phase_sel of unknown kind %0d", KIND);
      endcase
      #(delay);
      tag = launch_cycle;
      clk = 1'b1;
      #(HIGH_PS);
      clk = 1'b0;
    end
  end

endmodule
