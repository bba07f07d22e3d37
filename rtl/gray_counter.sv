module gray_counter (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] count_gray
);

  logic [15:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count + 16'd1;
      count_gray <= count ^ (count >> 1);
    end
  end

endmodule
