`timescale 1ps / 1fs

module demux (
  input  logic       ring,
  input  longint     cycle,
  input  logic       mon_en,
  input  logic [3:0] q_d0,
  input  logic [3:0] q_d1,
  input  logic [3:0] q_e0,
  input  logic [3:0] q_e1,
  input  logic [3:0] q_mon,
  output logic       clk250,
  output logic       clk125,
  output logic [3:0] data_word,
  output logic [3:0] edge_word,
  output logic [1:0] mon_word
);

  localparam real DIVIDER_PS = 150.0;

  longint n;
  int first;
  int second;

  initial begin
    clk250 = 1'b0;
    clk125 = 1'b0;
    data_word = '0;
    edge_word = '0;
    mon_word = '0;
  end

  // the words of ring cycles n-3 and n-2 change at the falling edge of clk250, when every slicer of the pair has decided
  always @(posedge ring) begin
    n = cycle;
    #(DIVIDER_PS);
    if (n[0] == 1'b0) begin
      clk250 = 1'b1;
      clk125 = !clk125;
    end else begin
      first = int'(n + 1) & 3;
      second = int'(n + 2) & 3;
      data_word = {q_d1[second], q_d0[second], q_d1[first], q_d0[first]};
      edge_word = {q_e1[second], q_e0[second], q_e1[first], q_e0[first]};
      mon_word = mon_en ? {q_mon[second], q_mon[first]} : 2'b00;
      clk250 = 1'b0;
    end
  end

endmodule
