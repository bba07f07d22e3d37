`timescale 1ns / 1ps

module word_path_tb;

  logic        clk250;
  logic        clk125;
  logic        rst_n;
  logic        rst125_n;
  logic [3:0]  data_word;
  logic [7:0]  rx_data;
  logic        clear;
  logic [31:0] bit_count;
  logic [31:0] error_count;
  logic        in_sync;

  deser dut_deser (
    .clk250    (clk250),
    .rst250_n  (rst_n),
    .data_word (data_word),
    .clk125    (clk125),
    .rst125_n  (rst125_n),
    .rx_data   (rx_data)
  );

  prbs_check dut_check (
    .clk         (clk125),
    .rst_n       (rst125_n),
    .clear       (clear),
    .word        (rx_data),
    .bit_count   (bit_count),
    .error_count (error_count),
    .in_sync     (in_sync)
  );

  // clk125 divided from clk250 with a divider delay
  initial clk250 = 1'b0;
  always #2 clk250 = ~clk250;

  initial clk125 = 1'b0;
  always @(posedge clk250) clk125 <= #0.3 ~clk125;

  // source: a counter or prbs7, with an optional flipped bit
  bit         use_prbs;
  int         flip_at;
  int         word_index;
  logic [6:0] prbs_state;

  always @(negedge clk250) begin
    logic [3:0] next;
    if (use_prbs) begin
      for (int k = 0; k < 4; k++) begin
        next[k]    = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[5:0], next[k]};
      end
      if (word_index == flip_at) next[1] = ~next[1];
    end else begin
      next = 4'(word_index);
    end
    data_word  <= next;
    word_index <= word_index + 1;
  end

  int passed;
  int failed;

  task automatic check(input string name, input bit ok, input string detail);
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    if (ok) passed++;
    else    failed++;
  endtask

  initial begin
    int  pairs_ok;
    bit  order_ok;
    int  errors_before;

    passed     = 0;
    failed     = 0;
    use_prbs   = 1'b0;
    flip_at    = -1;
    word_index = 0;
    prbs_state = 7'h7F;
    clear      = 1'b0;
    data_word  = '0;
    rst_n      = 1'b0;
    rst125_n   = 1'b0;
    repeat (4) @(posedge clk250);
    check("reset_value", !$isunknown(rx_data) && rx_data === 8'd0, $sformatf("rx_data %b in reset", rx_data));
    rst_n = 1'b1;
    @(posedge clk125);
    rst125_n = 1'b1;

    // counter words: each received byte holds two consecutive words, earlier one low
    repeat (20) @(posedge clk125);
    order_ok = 1'b1;
    pairs_ok = 0;
    repeat (40) begin
      @(posedge clk125);
      #0.1;
      if (rx_data[7:4] == 4'(rx_data[3:0] + 1)) pairs_ok++;
      else order_ok = 1'b0;
    end
    check("word_order", order_ok && pairs_ok == 40, $sformatf("%0d of 40 bytes in order", pairs_ok));

    // prbs7: clean, then a single flipped bit costs three errors
    use_prbs = 1'b1;
    repeat (8) @(posedge clk125);
    @(negedge clk125);
    clear = 1'b1;
    @(negedge clk125);
    clear = 1'b0;
    repeat (200) @(posedge clk125);
    check("prbs_clean", error_count == 0 && in_sync && bit_count >= 32'd1500,
          $sformatf("%0d errors in %0d bits, sync %b", error_count, bit_count, in_sync));

    errors_before = error_count;
    flip_at = word_index + 10;
    repeat (40) @(posedge clk125);
    check("one_flipped_bit", error_count == errors_before + 3,
          $sformatf("%0d errors after one flipped bit", error_count - errors_before));

    // clear restarts both counters
    @(negedge clk125);
    clear = 1'b1;
    @(negedge clk125);
    clear = 1'b0;
    @(posedge clk125);
    #0.1;
    check("clear", bit_count == 0 && error_count == 0 && !in_sync,
          $sformatf("bits %0d errors %0d", bit_count, error_count));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
