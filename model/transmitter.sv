`timescale 1ps / 1fs

module transmitter
  import model_pkg::*;
(
  input logic ready
);

  localparam int LEAD = 32;

  string pattern;
  logic [6:0] prbs_state;
  bit level;

  function automatic bit next_symbol();
    if (pattern == "clock") begin
      level = !level;
      return level;
    end
    return prbs7_next(prbs_state);
  endfunction

  // symbols are launched a batch ahead of the slicers, which read them by launch time
  initial begin
    if (!$value$plusargs("pattern=%s", pattern)) pattern = "prbs7";
    if (pattern != "prbs7" && pattern != "clock") $fatal(1, "unknown pattern %s (prbs7 or clock)", pattern);
    prbs_state = 7'h7f;
    level = 1'b0;
    wait (ready);
    forever begin
      while (tx_start_ps + tx_launched * tx_ui_ps < $realtime + 2 * LEAD * tx_ui_ps) begin
        tx_symbol[tx_launched & (HISTORY - 1)] = next_symbol();
        tx_launched++;
      end
      #(LEAD * tx_ui_ps);
    end
  end

endmodule
