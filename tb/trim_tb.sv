`timescale 1ns / 1ps

module trim_tb;

  localparam real LSB_MV   = 1.5;
  localparam real NOISE_MV = 1.0;
  localparam int  DELAY    = 3;

  logic            clk;
  logic            rst_n;
  logic            request;
  logic            acknowledge;
  logic            rail;
  logic [3:0]      data_word;
  logic [3:0]      edge_word;
  logic [1:0]      mon_word;
  logic [4:0][6:0] code;

  trim dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .request     (request),
    .acknowledge (acknowledge),
    .rail        (rail),
    .data_word   (data_word),
    .edge_word   (edge_word),
    .mon_word    (mon_word),
    .code        (code)
  );

  initial clk = 1'b0;
  always #2 clk = ~clk;

  // behavioural slicers with the input tied to zero, decisions delayed by the demux
  real offset_mv [5];
  int  code_value [5];

  // icarus mis-reads a packed array indexed by a variable, so copy it out
  always_comb begin
    code_value[0] = $signed(code[0]);
    code_value[1] = $signed(code[1]);
    code_value[2] = $signed(code[2]);
    code_value[3] = $signed(code[3]);
    code_value[4] = $signed(code[4]);
  end
  int  seed;
  logic [9:0] decision_pipe [DELAY];

  function automatic logic decide(input int slicer);
    real noise_mv;
    noise_mv = NOISE_MV * $dist_normal(seed, 0, 1000) / 1000.0;
    return (0.0 - code_value[slicer] * LSB_MV - offset_mv[slicer] + noise_mv) > 0.0;
  endfunction

  always @(posedge clk) begin
    logic [9:0] fresh;
    for (int pair = 0; pair < 2; pair++)
      for (int slicer = 0; slicer < 5; slicer++)
        fresh[2 * slicer + pair] = decide(slicer);
    decision_pipe[0] <= fresh;
    for (int stage = 1; stage < DELAY; stage++)
      decision_pipe[stage] <= decision_pipe[stage - 1];
  end

  assign data_word = {decision_pipe[DELAY-1][3], decision_pipe[DELAY-1][1], decision_pipe[DELAY-1][2], decision_pipe[DELAY-1][0]};
  assign edge_word = {decision_pipe[DELAY-1][7], decision_pipe[DELAY-1][5], decision_pipe[DELAY-1][6], decision_pipe[DELAY-1][4]};
  assign mon_word  = decision_pipe[DELAY-1][9:8];

  int passed;
  int failed;

  task automatic run_case(input string name, input real d0, input real d1, input real e0, input real e1,
                          input real mon, input bit expect_rail);
    int  cycles;
    bit  ok;
    real residual;
    string codes;

    offset_mv[0] = d0;
    offset_mv[1] = d1;
    offset_mv[2] = e0;
    offset_mv[3] = e1;
    offset_mv[4] = mon;
    @(negedge clk);
    request   = 1'b1;
    cycles    = 0;
    while (!acknowledge && cycles < 25000) begin
      @(posedge clk);
      cycles++;
    end

    ok    = acknowledge && cycles * 4.0e-3 <= 100.0 && rail == expect_rail;
    codes = "";
    for (int slicer = 0; slicer < 5; slicer++) begin
      residual = offset_mv[slicer] + code_value[slicer] * LSB_MV;
      codes    = {codes, $sformatf(" %0d", code_value[slicer])};
      if (!expect_rail && (residual > 1.5 * LSB_MV || residual < -1.5 * LSB_MV)) ok = 1'b0;
    end
    $display("%s %s: codes%s rail %b time %0.2f us", ok ? "PASS" : "FAIL", name, codes, rail, cycles * 4.0e-3);
    if (ok) passed++;
    else    failed++;

    @(negedge clk);
    request = 1'b0;
    while (acknowledge) @(posedge clk);
    repeat (4) @(posedge clk);
  endtask

  initial begin
    seed    = 7;
    passed  = 0;
    failed  = 0;
    request = 1'b0;
    for (int slicer = 0; slicer < 5; slicer++) offset_mv[slicer] = 0.0;
    for (int stage = 0; stage < DELAY; stage++) decision_pipe[stage] = '0;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    if (acknowledge !== 1'b0 || rail !== 1'b0 || code !== 35'd0) begin
      $display("FAIL reset_values: codes %h ack %b rail %b", code, acknowledge, rail);
      failed++;
    end else begin
      $display("PASS reset_values: codes %h", code);
      passed++;
    end
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    run_case("zero_offsets", 0.0, 0.0, 0.0, 0.0, 0.0, 1'b0);
    run_case("mixed_offsets", 10.0, -10.0, 25.3, -47.0, 3.2, 1'b0);
    run_case("near_the_ends", 90.0, -90.0, 60.0, -60.0, 0.7, 1'b0);
    run_case("mon_beyond_range", 0.0, 0.0, 0.0, 0.0, 120.0, 1'b1);
    run_case("d1_beyond_range", 0.0, -110.0, 0.0, 0.0, 0.0, 1'b1);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
