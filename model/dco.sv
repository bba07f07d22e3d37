`timescale 1ps / 1fs

module dco
  import model_pkg::*;
(
  input  logic       ready,
  input  logic       enable,
  input  logic [3:0] band,
  input  logic [7:0] fine,
  input  logic [3:0] sel_d0,
  input  logic [3:0] sel_d1,
  input  logic [3:0] sel_mon,
  input  logic       mon_en,
  input  real        scale,
  output logic       ring,
  output longint     cycle
);

  // a selector pulls the ring linearly in its code, from none at code 0 to the measured value at its top code
  function automatic real pull();
    real total;
    total = dco_pull[S_D0] * sel_d0 / 7.0 + dco_pull[S_D1] * sel_d1 / 7.0 + dco_pull[S_MON] * sel_mon / 15.0;
    if (mon_en) total += dco_pull[6];
    return total;
  endfunction

  real next_edge;
  real period_ps;

  initial begin
    ring = 1'b0;
    cycle = -1;
    period_ps = 0.0;
    wait (ready);
    forever begin
      if (!enable) begin
        ring = 1'b0;
        wait (enable);
        next_edge = $realtime;
      end

      // random-walk jitter, one draw a period
      period_ps = 1e12 / (dco_freq[band * 256 + fine] * scale * (1.0 + pull())) + dco_jitter_ps * gauss();
      cycle++;
      ring = 1'b1;
      next_edge += period_ps;
      #(0.5 * period_ps);
      ring = 1'b0;
      #(next_edge - $realtime);
    end
  end

endmodule
