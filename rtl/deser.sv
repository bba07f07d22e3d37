module deser (
  input  logic       clk250,
  input  logic       rst250_n,
  input  logic [3:0] data_word,

  input  logic       clk125,
  input  logic       rst125_n,
  output logic [7:0] rx_data
);

  // both clocks come from one divider chain, so a small ring of words with
  // the reader four slots behind the writer needs no flow control
  localparam int SLOTS = 8;

  logic                       second_half;
  logic [3:0]                 first_word;
  logic [$clog2(SLOTS)-1:0]   write_slot;
  logic [SLOTS-1:0][7:0]      slot;
  logic [$clog2(SLOTS)-1:0]   read_slot;

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      second_half <= 1'b0;
      first_word  <= '0;
      write_slot  <= '0;
      slot        <= '0;
    end else begin
      second_half <= !second_half;
      if (!second_half) begin
        first_word <= data_word;
      end else begin
        slot[write_slot] <= {data_word, first_word};
        write_slot       <= write_slot + 1'b1;
      end
    end
  end

  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      read_slot <= $clog2(SLOTS)'(SLOTS / 2);
      rx_data   <= '0;
    end else begin
      rx_data   <= slot[read_slot];
      read_slot <= read_slot + 1'b1;
    end
  end

endmodule
