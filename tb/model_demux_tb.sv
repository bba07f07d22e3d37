`timescale 1ps / 1fs

module model_demux_tb;
  import model_pkg::*;

  logic clk = 1'b0;
  logic div = 1'b0;
  logic d = 1'b0;
  logic sample = 1'b0;
  logic rclk;
  logic [1:0] q;
  int violations;
  int passed = 0;
  int failed = 0;

  demux #(.INDEX(S_E1)) dut (.clk, .div, .d, .sample, .rclk, .q, .violations);

  localparam bit BITS [6] = '{1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0};

  // slicer clock every 2 ns, high for 1 ns; decisions as it rises
  initial begin
    for (int n = 0; n < 6; n++) begin
      if (n > 0) #(2000.0 * n - $realtime);
      d = BITS[n];
      clk = 1'b1;
      #1000.0;
      clk = 1'b0;
    end
  end

  // divider rises 500 ps after every second slicer clock
  initial begin
    #500.0;
    repeat (3) begin
      div = 1'b1;
      #2000.0;
      div = 1'b0;
      #2000.0;
    end
  end

  task automatic take(input real at, input int bit_index, input bit expected, input int total, input string name);
    if (at - 1.0 > $realtime) #(at - 1.0 - $realtime);
    sample = 1'b1;
    #0.5;
    sample = 1'b0;
    #0.1;
    if ((bit_index < 0 || q[bit_index] == expected) && violations == total) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: q %b, violations %0d", name, q, violations);
    end
  endtask

  initial begin
    ui_ps = 1000.0;
    foreach (clock_high_ps[i]) clock_high_ps[i] = 1000.0;
    foreach (demux_retime_ps[i]) demux_retime_ps[i] = 200.0;
    foreach (demux_cq_ps[i]) begin
      demux_cq_ps[i][0] = i % 2 == 0 ? 300.0 : 340.0;
      demux_cq_ps[i][1] = i % 2 == 0 ? 320.0 : 360.0;
    end
    rank_setup_ps = 60.0;
    rank_hold_ps = -20.0;

    // rclk rises at 1.2 ns (q1 to bit 0 at 1.54 ns), falls at 3.2 ns (bit 1 held), rises at 5.2 ns:
    // q0 rises to bit 1 at 5.5 ns and q1 falls to bit 2 at 5.56 ns
    take(4000.0, 1, 1'b1, 0, "q1 holds bit 0");
    take(4000.0 + 1000.0, 0, 1'b0, 0, "q0 starts low");
    take(5400.0, 0, 1'b0, 0, "stale q0 before its change");
    take(5515.0, 0, 1'b1, 0, "q0 after its rising clock to q");
    take(5530.0, 1, 1'b1, 1, "q0's change in the window, q1 still old");
    take(5590.0, 0, 1'b1, 2, "q1's falling change in the window");
    take(6500.0, 1, 1'b0, 2, "q1 at bit 2");
    take(6600.0, 0, 1'b1, 2, "q0 at bit 1, the earlier bit");
    if (rclk !== 1'b1) begin
      failed++;
      $display("FAIL rclk is %b at 6.6 ns", rclk);
    end else begin
      passed++;
    end
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
