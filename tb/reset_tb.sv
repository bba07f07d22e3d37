`timescale 1ns / 1ps

module reset_tb;

  import rx_pkg::*;

  localparam int  RUN_CYCLES   = 200;
  localparam int  LIMIT_CYCLES = 100000;
  localparam real STEP         = 0.0006;
  localparam real TRIM_LSB_MV  = 1.5;
  localparam real NOISE_MV     = 1.0;
  localparam real LEVEL_MV     = 24.0;
  // a short dwell keeps the scans short; 4 cycles still see a one in d0's bits at nearly every pixel
  localparam logic [15:0] DWELL = 16'd16;

  logic        clk_ref;
  logic        clk250;
  logic        clk125;
  logic        rst_n;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic [3:0]  data_word;
  logic [3:0]  edge_word;
  logic [1:0]  mon_word;
  logic        bias_en;
  logic        dco_en;
  logic        clk_en;
  logic [3:0]  band;
  logic [7:0]  fine;
  logic [1:0]  boost;
  logic        zero;
  logic [3:0]  sel_d0;
  logic [3:0]  sel_d1;
  logic [3:0]  sel_mon;
  logic        mon_en;
  logic [3:0]  level;
  logic [6:0]  trim_d0;
  logic [6:0]  trim_d1;
  logic [6:0]  trim_e0;
  logic [6:0]  trim_e1;
  logic [6:0]  trim_mon;
  logic [7:0]  rx_data;
  logic        done;
  logic        fail;

  rx_logic dut (.*);

  // reference clock, unknown until it starts
  bit running;

  initial begin
    clk_ref = 1'bx;
    wait (running);
    clk_ref = 1'b0;
  end

  always #4 if (running) clk_ref = ~clk_ref;

  // dco and dividers, stopped while the dco is disabled, as in the model
  function automatic real dco_hz(input logic [3:0] band_code, input logic [7:0] fine_code);
    return 500.0e6 * $exp(STEP * (192.0 * (real'(band_code) - 6.0) + (real'(fine_code) - 122.0)));
  endfunction

  initial clk250 = 1'b0;

  always begin
    if (dco_en === 1'b1 && bias_en === 1'b1 && !$isunknown({band, fine})) begin
      #(1.0e9 / dco_hz(band, fine)) clk250 = ~clk250;
    end else begin
      clk250 = 1'b0;
      @(dco_en or bias_en or band or fine);
    end
  end

  initial clk125 = 1'b0;
  always @(posedge clk250) clk125 <= ~clk125;

  // slicers: prbs7 data, edges split at random on a crossing, a monitor on a
  // phase- and boost-dependent eye, and the zero mode that the trim sees
  int         seed;
  logic [6:0] prbs_state;
  logic [4:0] bits;
  real        offset_mv [5];

  function automatic logic slicer_zero(input int slicer, input logic [6:0] code);
    real noise_mv;
    if ($isunknown(code)) return 1'bx;
    noise_mv = NOISE_MV * $dist_normal(seed, 0, 1000) / 1000.0;
    return (0.0 - $signed(code) * TRIM_LSB_MV - offset_mv[slicer] + noise_mv) > 0.0;
  endfunction

  function automatic real eye_mv(input logic [1:0] boost_code, input logic [3:0] phase);
    real peak;
    real distance;
    case (boost_code)
      2'd0:    peak = 70.0;
      2'd1:    peak = 120.0;
      2'd2:    peak = 170.0;
      default: peak = 140.0;
    endcase
    distance = (real'(phase) - 8.0) / 9.0;
    return peak * (1.0 - distance * distance);
  endfunction

  function automatic logic monitor(input logic data_bit);
    real signal_mv;
    if ($isunknown({boost, sel_mon, level})) return 1'bx;
    signal_mv = data_bit ? eye_mv(boost, sel_mon) : -eye_mv(boost, sel_mon);
    return signal_mv > (real'(level) - 8.0) * LEVEL_MV;
  endfunction

  always @(posedge clk250) begin
    logic [3:0] data_next;
    logic [3:0] edge_next;
    logic [1:0] mon_next;

    // bits[4] is the next word's first bit, which the crossing after ui 3 needs
    bits[0] = bits[4];
    for (int ui = 1; ui < 5; ui++) begin
      bits[ui]   = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], bits[ui]};
    end
    for (int ui = 0; ui < 4; ui++)
      edge_next[ui] = (bits[ui] == bits[ui + 1]) ? bits[ui] : ($random(seed) & 1);
    data_next = bits[3:0];
    mon_next  = mon_en ? {monitor(bits[2]), monitor(bits[0])} : 2'b00;

    if (zero === 1'b1) begin
      data_next = {slicer_zero(1, trim_d1), slicer_zero(0, trim_d0), slicer_zero(1, trim_d1), slicer_zero(0, trim_d0)};
      edge_next = {slicer_zero(3, trim_e1), slicer_zero(2, trim_e0), slicer_zero(3, trim_e1), slicer_zero(2, trim_e0)};
      mon_next  = {slicer_zero(4, trim_mon), slicer_zero(4, trim_mon)};
    end

    data_word <= #0.3 data_next;
    edge_word <= #0.3 edge_next;
    mon_word  <= #0.3 mon_next;
  end

  // every output bit that is ever unknown while checking, with the first time it was
  localparam int PORTS   = 20;
  localparam int SIGNALS = PORTS + 64;

  bit          checking;
  bit          sweeping;
  logic [15:0] seen [SIGNALS];
  real         first_seen [SIGNALS];
  int          widths [SIGNALS];
  string       names [SIGNALS];

  task automatic check(input int index, input string name, input logic [15:0] value, input int width);
    logic [15:0] unknown_bits;
    logic [5:0]  address;
    if (!$isunknown(value)) return;
    unknown_bits = '0;
    for (int bit_index = 0; bit_index < width; bit_index++)
      unknown_bits[bit_index] = $isunknown(value[bit_index]);
    if (seen[index] == 0) begin
      first_seen[index] = $realtime;
      if (index < PORTS) names[index] = name;
      else begin
        address      = 6'(index - PORTS);
        names[index] = $sformatf("reg_rdata at 0x%02h", address);
      end
      widths[index]     = width;
    end
    seen[index] = seen[index] | unknown_bits;
  endtask

  task automatic check_ports;
    check(0, "bias_en", {15'd0, bias_en}, 1);
    check(1, "dco_en", {15'd0, dco_en}, 1);
    check(2, "clk_en", {15'd0, clk_en}, 1);
    check(3, "band", {12'd0, band}, 4);
    check(4, "fine", {8'd0, fine}, 8);
    check(5, "boost", {14'd0, boost}, 2);
    check(6, "zero", {15'd0, zero}, 1);
    check(7, "sel_d0", {12'd0, sel_d0}, 4);
    check(8, "sel_d1", {12'd0, sel_d1}, 4);
    check(9, "sel_mon", {12'd0, sel_mon}, 4);
    check(10, "mon_en", {15'd0, mon_en}, 1);
    check(11, "level", {12'd0, level}, 4);
    check(12, "trim_d0", {9'd0, trim_d0}, 7);
    check(13, "trim_d1", {9'd0, trim_d1}, 7);
    check(14, "trim_e0", {9'd0, trim_e0}, 7);
    check(15, "trim_e1", {9'd0, trim_e1}, 7);
    check(16, "trim_mon", {9'd0, trim_mon}, 7);
    check(17, "rx_data", {8'd0, rx_data}, 8);
    check(18, "done", {15'd0, done}, 1);
    check(19, "fail", {15'd0, fail}, 1);
  endtask

  // ports in every clk250 and clk_ref cycle, every register address in every clk_ref cycle
  always @(negedge clk250) if (checking) #0.2 check_ports;

  always @(negedge clk_ref) if (checking) #0.2 check_ports;

  always @(posedge clk_ref) begin
    if (checking && !reg_we) begin
      logic [5:0] address_kept;
      sweeping     = 1'b1;
      address_kept = reg_addr;
      #0.5;
      for (int address = 0; address < 64; address++) begin
        reg_addr = 6'(address);
        #0.01;
        check(PORTS + address, "reg_rdata", reg_rdata, 16);
      end
      reg_addr = address_kept;
      sweeping = 1'b0;
    end
  end

  task automatic write(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
    reg_wdata = '0;
  endtask

  function automatic string state_name;
    case (dut.state)
      ST_IDLE:  return "IDLE";
      ST_BIAS:  return "BIAS";
      ST_FREQ:  return "FREQ";
      ST_TRIM:  return "TRIM";
      ST_LOCK:  return "LOCK";
      ST_TRAIN: return "TRAIN";
      ST_RUN:   return "RUN";
      ST_FAIL:  return "FAIL";
      default:  return "unknown";
    endcase
  endfunction

  initial begin
    int cycles;
    int unknown;

    seed         = 5;
    for (int index = 0; index < SIGNALS; index++) seen[index] = '0;
    prbs_state   = 7'h7F;
    bits         = '0;
    offset_mv[0] = 7.0;
    offset_mv[1] = -5.0;
    offset_mv[2] = 12.0;
    offset_mv[3] = -9.0;
    offset_mv[4] = 3.0;
    running      = 1'b0;
    checking     = 1'b0;
    rst_n        = 1'bx;
    reg_addr     = 'x;
    reg_wdata    = 'x;
    reg_we       = 1'bx;
    data_word    = 'x;
    edge_word    = 'x;
    mon_word     = 'x;
    #20;

    // reset with the reference running and the inputs still unknown
    rst_n   = 1'b0;
    running = 1'b1;
    #80;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    data_word = '0;
    edge_word = '0;
    mon_word  = '0;
    #4;
    checking = 1'b1;
    #16;
    rst_n = 1'b1;
    repeat (20) @(posedge clk_ref);

    // bring-up and training through the registers
    write(REG_DWELL, DWELL);
    write(REG_CTRL, 16'(1) << CTRL_START);
    cycles = 0;
    while (done !== 1'b1 && fail !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(posedge clk_ref);
      cycles++;
    end
    repeat (RUN_CYCLES) @(posedge clk_ref);
    @(negedge clk_ref);
    checking = 1'b0;
    wait (!sweeping);

    reg_addr = REG_TRAIN_COUNT;
    #1;
    $display("end state %s after %0d clk_ref cycles, trainings %0d, fail code %0d, boost %0d",
             state_name(), cycles, reg_rdata, dut.fail_code, boost);

    unknown = 0;
    for (int index = 0; index < SIGNALS; index++) begin
      int bits_seen;
      bits_seen = $countones(seen[index]);
      if (bits_seen != 0)
        $display("unknown: %s, %0d of %0d bits, first at %0.1f ns", names[index], bits_seen,
                 widths[index], first_seen[index]);
      unknown += bits_seen;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
