`timescale 1ps / 1fs

module phase_sel
  import model_pkg::*;
#(
  parameter int KIND = 0,
  parameter bit HALF = 1'b0
) (
  input  logic       ring,
  input  logic       enable,
  input  logic [3:0] code,
  output logic       clk
);

  localparam int DATA = 0;
  localparam int EDGE = 1;
  localparam int MONITOR = 2;
  localparam real HIGH_PS = 250.0;

  logic trigger;
  real delay;

  assign trigger = HALF ? !ring : ring;

  initial clk = 1'b0;

  always @(posedge trigger) begin
    if (enable) begin
      case (KIND)
        DATA: delay = SELECTOR_BASE_PS + phase_data_ps[code[2:0]];
        EDGE: delay = SELECTOR_BASE_PS + phase_edge_ps;
        MONITOR: delay = SELECTOR_BASE_PS + phase_mon_ps[code];
        default: $fatal(1, "phase_sel of unknown kind %0d", KIND);
      endcase
      #(delay);
      clk = 1'b1;
      #(HIGH_PS);
      clk = 1'b0;
    end
  end

endmodule
