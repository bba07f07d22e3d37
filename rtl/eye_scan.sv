module eye_scan (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic [13:0] dwell_cycles,

  input  logic [1:0]  data_even,
  input  logic [1:0]  mon_word,

  output logic [3:0]  sel_mon,
  output logic [3:0]  level,
  output logic        busy,
  output logic        done,

  output logic        wr_en,
  output logic [3:0]  wr_phase,
  output logic [15:0] wr_mask,
  output logic        wr_error
);

  localparam int SETTLE_CYCLES = 8;
  localparam int WALK_CYCLES   = 64;

  typedef enum logic [2:0] {
    IDLE,
    WALK,
    SETTLE,
    DWELL,
    WRITE
  } state_t;

  state_t      state;
  logic [13:0] timer;
  logic        leaving;
  logic [3:0]  walk_end;
  logic        error_seen;
  logic        error_now;

  // the monitor samples ui 0 and ui 2, compared with d0's decisions of the same uis
  always_comb begin
    if (level > 4'd8)
      error_now = (data_even[0] && !mon_word[0]) || (data_even[1] && !mon_word[1]);
    else if (level < 4'd8)
      error_now = (!data_even[0] && mon_word[0]) || (!data_even[1] && mon_word[1]);
    else
      error_now = 1'b0;
  end

  assign busy     = (state != IDLE);
  assign walk_end = leaving ? 4'd8 : 4'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      leaving    <= 1'b0;
      sel_mon    <= 4'd8;
      level      <= 4'd8;
      error_seen <= 1'b0;
      done       <= 1'b0;
      wr_en      <= 1'b0;
      wr_phase   <= '0;
      wr_mask    <= '0;
      wr_error   <= 1'b0;
    end else if (stop) begin
      state   <= IDLE;
      sel_mon <= 4'd8;
      level   <= 4'd8;
      done    <= 1'b0;
      wr_en   <= 1'b0;
    end else begin
      done  <= 1'b0;
      wr_en <= 1'b0;
      timer <= timer + 14'd1;
      case (state)
        IDLE: begin
          if (start) begin
            state   <= WALK;
            timer   <= '0;
            leaving <= 1'b0;
          end
        end

        // the monitor walks one phase code at a time to and from the scan,
        // because each code pulls the dco a little and a jump of several
        // codes can pull it further than the cdr's proportional step
        WALK: begin
          if (timer == 14'(WALK_CYCLES - 1)) begin
            timer <= '0;
            if (sel_mon != walk_end) begin
              sel_mon <= sel_mon - 4'd1;
            end else if (leaving) begin
              state <= IDLE;
              done  <= 1'b1;
            end else begin
              state <= SETTLE;
              level <= 4'd0;
            end
          end
        end

        SETTLE: begin
          error_seen <= 1'b0;
          if (timer == 14'(SETTLE_CYCLES - 1)) begin
            timer <= '0;
            if (level == 4'd8) state <= WRITE;
            else               state <= DWELL;
          end
        end

        DWELL: begin
          if (error_now) error_seen <= 1'b1;
          if (timer + 14'd1 >= dwell_cycles) state <= WRITE;
        end

        default: begin
          wr_en    <= 1'b1;
          wr_phase <= sel_mon;
          wr_mask  <= 16'd1 << level;
          wr_error <= error_seen;
          timer    <= '0;
          state    <= SETTLE;
          level    <= level + 4'd1;
          if (level == 4'd15) begin
            sel_mon <= sel_mon + 4'd1;
            if (sel_mon == 4'd15) begin
              state   <= WALK;
              leaving <= 1'b1;
              sel_mon <= 4'd15;
              level   <= 4'd8;
            end
          end
        end
      endcase
    end
  end

endmodule
