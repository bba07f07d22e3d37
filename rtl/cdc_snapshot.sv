module cdc_snapshot #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,

  input  logic             target_clk,
  input  logic             target_rst_n,
  input  logic             target_hold,
  output logic [WIDTH-1:0] target_data
);

  // the target toggles a request, the source answers with a copy held
  // still until the next request, so no bit of the copy moves while the
  // target samples it
  logic             request;
  logic             request_seen;
  logic             request_last;
  logic             acknowledge;
  logic             acknowledge_seen;
  logic [WIDTH-1:0] held;

  sync_bit request_sync (
    .clk   (source_clk),
    .rst_n (source_rst_n),
    .in    (request),
    .out   (request_seen)
  );

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      request_last <= 1'b0;
      acknowledge  <= 1'b0;
      held         <= RESET;
    end else begin
      request_last <= request_seen;
      if (request_seen != request_last) begin
        held        <= source_data;
        acknowledge <= request_seen;
      end
    end
  end

  sync_bit acknowledge_sync (
    .clk   (target_clk),
    .rst_n (target_rst_n),
    .in    (acknowledge),
    .out   (acknowledge_seen)
  );

  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      request     <= 1'b0;
      target_data <= RESET;
    end else if (acknowledge_seen == request) begin
      if (!target_hold) target_data <= held;
      request <= ~request;
    end
  end

endmodule
