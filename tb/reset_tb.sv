`timescale 1ns / 1ps

module reset_tb;

  localparam int RUN_CYCLES = 100;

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

  // clocks stay unknown until they start
  bit running;

  initial begin
    clk_ref = 1'bx;
    clk250  = 1'bx;
    clk125  = 1'bx;
    wait (running);
    clk_ref = 1'b0;
    clk250  = 1'b0;
    clk125  = 1'b0;
  end

  always #4 if (running) clk_ref = ~clk_ref;
  always #2 if (running) clk250 = ~clk250;
  always @(posedge clk250) if (running) clk125 <= ~clk125;

  int unknown;

  task automatic count(input string name, input logic [15:0] value, input int width);
    int bits;
    bits = 0;
    for (int index = 0; index < width; index++)
      if ($isunknown(value[index])) bits++;
    if (bits != 0) $display("unknown: %s, %0d of %0d bits", name, bits, width);
    unknown += bits;
  endtask

  initial begin
    running   = 1'b0;
    rst_n     = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_we    = 1'bx;
    data_word = 'x;
    edge_word = 'x;
    mon_word  = 'x;
    #20;

    // reset with running clocks, inputs still unknown
    rst_n   = 1'b0;
    running = 1'b1;
    #80;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    data_word = '0;
    edge_word = '0;
    mon_word  = '0;
    #20;
    rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk_ref);
    @(negedge clk_ref);

    unknown = 0;
    count("bias_en", 16'(bias_en), 1);
    count("dco_en", 16'(dco_en), 1);
    count("clk_en", 16'(clk_en), 1);
    count("band", 16'(band), 4);
    count("fine", 16'(fine), 8);
    count("boost", 16'(boost), 2);
    count("zero", 16'(zero), 1);
    count("sel_d0", 16'(sel_d0), 4);
    count("sel_d1", 16'(sel_d1), 4);
    count("sel_mon", 16'(sel_mon), 4);
    count("mon_en", 16'(mon_en), 1);
    count("level", 16'(level), 4);
    count("trim_d0", 16'(trim_d0), 7);
    count("trim_d1", 16'(trim_d1), 7);
    count("trim_e0", 16'(trim_e0), 7);
    count("trim_e1", 16'(trim_e1), 7);
    count("trim_mon", 16'(trim_mon), 7);
    count("rx_data", 16'(rx_data), 8);
    count("done", 16'(done), 1);
    count("fail", 16'(fail), 1);

    // every register address through reg_rdata
    for (int address = 0; address < 64; address++) begin
      reg_addr = 6'(address);
      #1;
      count($sformatf("reg_rdata at 0x%02h", address), reg_rdata, 16);
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
