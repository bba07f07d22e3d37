`timescale 1ns / 1fs

module cdr_tb;

  localparam int  LOCK_BUDGET = 2500;
  localparam real STEP        = 0.0006;
  localparam real JITTER_UI   = 0.02;

  logic       clk;
  logic       rst_n;
  logic       run;
  logic [7:0] start_fine;
  logic [3:0] data_word;
  logic [3:0] edge_word;
  logic [7:0] fine;
  logic       locked;
  logic       rail;

  cdr dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .run        (run),
    .start_fine (start_fine),
    .data_word  (data_word),
    .edge_word  (edge_word),
    .fine       (fine),
    .locked     (locked),
    .rail       (rail)
  );

  // transmitter at 1 GBd x (1 + ppm), prbs7; dco at 500 MHz at code 128 + target offset
  real ppm;
  real target;
  real swap;
  real tx_ui;
  real sample_time;
  real edge_error_max;
  int  seed;
  bit  prbs [127];

  function automatic real dco_ui(input int code);
    return 1.0 / (1.0 + STEP * (code - target));
  endfunction

  function automatic bit sent(input real time_ns);
    int index;
    index = $rtoi($floor(time_ns / tx_ui));
    return prbs[((index % 127) + 127) % 127];
  endfunction

  function automatic real jitter();
    return JITTER_UI * $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  // distance of an edge sample from the nearest bit boundary, in ui
  function automatic real boundary_distance(input real time_ns);
    real position;
    position = time_ns / tx_ui - $floor(time_ns / tx_ui);
    return (position > 0.5) ? 1.0 - position : position;
  endfunction

  logic [3:0] data_pipe [2];
  logic [3:0] edge_pipe [2];
  bit         measure;

  initial clk = 1'b0;
  always begin
    #(2.0 * dco_ui(fine)) clk = ~clk;
  end

  always @(posedge clk) begin
    logic [3:0] data_now;
    logic [3:0] edge_now;
    real ui;

    ui = dco_ui(fine);
    for (int k = 0; k < 4; k++) begin
      data_now[k] = sent(sample_time + k * ui + jitter() * ui);
      edge_now[k] = sent(sample_time + (k + 0.5) * ui + jitter() * ui);
      if (measure && data_now[k] != sent(sample_time + (k + 1) * ui)) begin
        if (boundary_distance(sample_time + (k + 0.5) * ui) > edge_error_max)
          edge_error_max = boundary_distance(sample_time + (k + 0.5) * ui);
      end
    end
    sample_time = sample_time + 4.0 * ui;

    // a swapped detector is emulated by swapping the edge polarity
    if (swap > 0.5) edge_now = ~edge_now;

    data_pipe[0] <= data_now;
    edge_pipe[0] <= edge_now;
    data_pipe[1] <= data_pipe[0];
    edge_pipe[1] <= edge_pipe[0];
  end

  assign data_word = data_pipe[1];
  assign edge_word = edge_pipe[1];

  int passed;
  int failed;

  // a swapped detector locks with its data clock on the crossings, so it must fail on the
  // edge position alone; any other way of failing fails the bench
  localparam real SWAPPED_EDGE_UI = 0.4;

  task automatic run_case(input string name, input real case_ppm, input int fine_offset,
                          input real start_phase, input bit swapped = 1'b0);
    int    cycles;
    bit    ok;
    string detail;

    ppm            = case_ppm;
    tx_ui          = 1.0 / (1.0 + ppm * 1.0e-6);
    target         = 128.0 + ppm * 1.0e-6 / STEP;
    sample_time    = start_phase;
    edge_error_max = 0.0;
    measure        = 1'b0;

    @(negedge clk);
    start_fine = 8'(128 + fine_offset);
    run        = 1'b0;
    repeat (8) @(negedge clk);
    run    = 1'b1;
    cycles = 0;
    while (!locked && cycles < 4 * LOCK_BUDGET) begin
      @(negedge clk);
      cycles++;
    end

    measure = 1'b1;
    repeat (2500) @(negedge clk);
    measure = 1'b0;

    detail = $sformatf("locked %b rail %b lock %0.2f us fine %0d (target %0.1f) worst edge %0.3f ui",
                       locked, rail, cycles * 4.0e-3, fine, target, edge_error_max);
    ok = locked && !rail && cycles <= LOCK_BUDGET && edge_error_max < 0.2;
    if (swapped) begin
      if (ok)
        detail = {"held the edges on the crossings with the sign swapped, ", detail};
      else if (rail || edge_error_max < SWAPPED_EDGE_UI)
        detail = {"failed, but not with its data clock on the crossings, ", detail};
      else
        detail = {"data clock on the crossings as a swapped detector puts it, ", detail};
      ok = !ok && !rail && edge_error_max >= SWAPPED_EDGE_UI;
    end
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    if (ok) passed++;
    else    failed++;
  endtask

  initial begin
    seed  = 11;
    passed = 0;
    failed = 0;
    swap  = 0.0;
    ppm   = 0.0;
    target = 128.0;
    tx_ui = 1.0;
    sample_time = 0.3;
    measure = 1'b0;
    start_fine = 8'd128;
    run   = 1'b0;
    begin
      logic [6:0] state;
      state = 7'h7F;
      for (int index = 0; index < 127; index++) begin
        prbs[index] = state[6] ^ state[5];
        state       = {state[5:0], prbs[index]};
      end
    end
    for (int stage = 0; stage < 2; stage++) begin
      data_pipe[stage] = '0;
      edge_pipe[stage] = '0;
    end
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    for (int ppm_index = 0; ppm_index < 3; ppm_index++)
      for (int offset = -2; offset <= 2; offset += 2)
        run_case($sformatf("ppm%0d_start%0d", (ppm_index - 1) * 300, offset),
                 (ppm_index - 1) * 300.0, offset, 0.1 + 0.3 * ppm_index);

    // swapped detector polarity must not lock onto the crossings
    swap = 1.0;
    run_case("swapped_sign", 0.0, 2, 0.3, 1'b1);
    swap = 0.0;

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
