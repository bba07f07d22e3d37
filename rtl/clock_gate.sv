module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  // latch plus and, mapped onto sky130_fd_sc_hd__dlclkp by the flow
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
