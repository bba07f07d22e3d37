`timescale 1ps / 1fs

module divider
  import model_pkg::*;
(
  input  logic   ring,
  input  longint cycle,
  output logic   diva,
  output logic   divb,
  output logic   sample,
  output logic   clk250,
  output logic   clk125
);

  initial begin
    diva = 1'b0;
    divb = 1'b0;
    sample = 1'b0;
    clk250 = 1'b0;
    clk125 = 1'b0;
  end

  // the master divider rises on even ring cycles; its edges are measured from the d0 clock at the lane's codes
  always @(posedge ring) begin
    if (cycle[0] == 1'b0) begin
      fork
        begin
          #(SELECTOR_BASE_PS + div_delay_ps[0]);
          diva = 1'b1;
        end
        begin
          #(SELECTOR_BASE_PS + div_delay_ps[0] + div_delay_ps[1]);
          diva = 1'b0;
        end
        begin
          #(SELECTOR_BASE_PS + div_delay_ps[0] + div_delay_ps[2]);
          divb = 1'b1;
        end
        begin
          #(SELECTOR_BASE_PS + div_delay_ps[0] + div_delay_ps[3]);
          divb = 1'b0;
        end
        // clk250 is divb, and the first rank's clock leaf rises rank_delay after its falling edge;
        // the demuxes present the rank's levels just before that
        begin
          #(SELECTOR_BASE_PS + div_delay_ps[0] + div_delay_ps[3] + rank_delay_ps - RANK_LEAD_PS);
          sample = 1'b1;
          #(RANK_LEAD_PS);
          sample = 1'b0;
          clk250 = 1'b0;
          #(2.0 * ui_ps);
          clk250 = 1'b1;
          clk125 = !clk125;
        end
      join_none
    end
  end

endmodule
