`timescale 1ns / 1fs

module freq_acq_tb;

  // acquisition budget in reference cycles (25 us at 125 MHz)
  localparam int BUDGET_CYCLES = 3125;

  logic        clk_ref;
  logic        clk250;
  logic        rst_n;
  logic        enable;
  logic [3:0]  start_band;
  logic [3:0]  band;
  logic [7:0]  fine;
  logic        done;
  logic        clock_alive;
  logic [15:0] count_gray;

  gray_counter counter (
    .clk        (clk250),
    .rst_n      (rst_n),
    .count_gray (count_gray)
  );

  freq_acq dut (
    .clk         (clk_ref),
    .rst_n       (rst_n),
    .enable      (enable),
    .start_band  (start_band),
    .band_window (10'd64),
    .fine_window (10'd64),
    .count_gray  (count_gray),
    .band        (band),
    .fine        (fine),
    .done        (done),
    .clock_alive (clock_alive)
  );

  // behavioural dco with bands overlapping by a quarter of the fine range,
  // so a band step is 192 fine steps, exponential to stay positive
  real ppm;
  real step;
  real top_hz;
  real target_band;
  real target_fine;
  real ref_half_ns;

  function automatic real dco_hz(input int band_code, input int fine_code);
    real hz;
    hz = 500.0e6 * $exp(step * (192.0 * (band_code - target_band) + (fine_code - target_fine)));
    return (hz > top_hz) ? top_hz : hz;
  endfunction

  initial clk_ref = 1'b0;
  always #(ref_half_ns) clk_ref = ~clk_ref;

  initial clk250 = 1'b0;
  always #(1.0e9 / dco_hz(band, fine)) clk250 = ~clk250;

  int passed;
  int failed;

  task automatic run_case(input string name, input real case_ppm, input real case_step,
                          input int case_band, input int case_fine, input int first_band,
                          input bit expect_rail, input real case_top_hz = 1.0e12);
    int  cycles;
    real error;
    bit  ok;

    ppm         = case_ppm;
    step        = case_step;
    top_hz      = case_top_hz;
    target_band = case_band;
    target_fine = case_fine;
    ref_half_ns = 4.0 / (1.0 + ppm * 1.0e-6);
    start_band  = first_band;

    @(negedge clk_ref);
    enable = 1'b0;
    repeat (40) @(posedge clk_ref);
    if (!clock_alive || band !== first_band || fine !== 8'd128) begin
      $display("FAIL %s: idle state wrong (alive %b band %0d fine %0d)", name, clock_alive, band, fine);
      failed++;
      return;
    end

    @(negedge clk_ref);
    enable = 1'b1;
    cycles = 0;
    while (!done && cycles < 2 * BUDGET_CYCLES) begin
      @(posedge clk_ref);
      cycles++;
    end

    error = dco_hz(band, fine) / (500.0e6 * (1.0 + ppm * 1.0e-6)) - 1.0;
    ok    = done && cycles <= BUDGET_CYCLES;
    if (expect_rail) ok = ok && (fine == 8'd255 || fine == 8'd0);
    else             ok = ok && (error < 2.0 * step) && (error > -2.0 * step) && fine != 8'd0 && fine != 8'd255;

    $display("%s %s: band %0d fine %0d error %0.2f lsb time %0.2f us",
             ok ? "PASS" : "FAIL", name, band, fine, error / step, cycles * 8.0e-3);
    if (ok) passed++;
    else    failed++;
  endtask

  initial begin
    passed  = 0;
    failed  = 0;
    ppm     = 0.0;
    step    = 0.0006;
    top_hz  = 1.0e12;
    target_band = 6.0;
    target_fine = 122.0;
    ref_half_ns = 4.0;
    enable     = 1'b0;
    start_band = 4'd8;
    rst_n      = 1'b0;
    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;

    // targets across the fine range, both ends of the reference tolerance
    for (int step_index = 0; step_index < 3; step_index++) begin
      real case_step;
      case_step = (step_index == 0) ? 0.0004 : (step_index == 1) ? 0.0006 : 0.001;
      for (int ppm_index = 0; ppm_index < 3; ppm_index++) begin
        real case_ppm;
        case_ppm = (ppm_index - 1) * 300.0;
        for (int target = 32; target <= 224; target += 16) begin
          run_case($sformatf("step%0.2f_ppm%0.0f_target%0d", case_step * 100.0, case_ppm, target),
                   case_ppm, case_step, 6, target, (target / 16) % 2 ? 0 : 15, 1'b0);
        end
      end
    end

    // the reviewed case, target 6 lsb under the first trial code
    run_case("band6_fine122_ppm-300", -300.0, 0.0006, 6, 122, 8, 1'b0);
    run_case("band6_fine122_ppm+300", 300.0, 0.0006, 6, 122, 8, 1'b0);

    // targets in the top and bottom band
    run_case("band15_fine200", 0.0, 0.0006, 15, 200, 0, 1'b0);
    run_case("band0_fine40", 0.0, 0.0006, 0, 40, 15, 1'b0);

    // a dco that tops out at 480 MHz ends at the top rail
    run_case("slow_dco_rail", 0.0, 0.0006, 6, 122, 8, 1'b1, 480.0e6);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
