module eye_mem (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic [3:0]  max_age,

  input  logic        wr_en,
  input  logic [3:0]  wr_phase,
  input  logic [15:0] wr_mask,
  input  logic        wr_error,

  input  logic        read_start,
  output logic        busy,
  output logic        done,
  output logic [3:0]  max_run,
  output logic [3:0]  best_phase,
  output logic [4:0]  mid_half,
  output logic [7:0]  area
);

  typedef enum logic [2:0] {
    IDLE,
    SCAN_EVEN,
    SCAN_ODD,
    POLL_ODD,
    SPAN,
    FINISH
  } state_t;

  // pixel core, one word of 16 levels per phase
  logic [15:0][15:0]      pixel_set;
  logic [15:0][15:0][3:0] pixel_age;

  // port 1 word update
  logic [15:0]      word_set;
  logic [15:0][3:0] word_age;
  logic [15:0]      next_set;
  logic [15:0][3:0] next_age;

  assign word_set = pixel_set[wr_phase];
  assign word_age = pixel_age[wr_phase];

  always_comb begin
    for (int level = 0; level < 16; level++) begin
      next_set[level] = word_set[level];
      next_age[level] = word_age[level];
      if (wr_error) begin
        next_set[level] = 1'b1;
        next_age[level] = 4'd0;
      end else if (word_set[level] && max_age != 4'd0) begin
        // compare with >= so that a max_age lowered below a running age
        // still clears the pixel instead of letting the age wrap
        if ({1'b0, word_age[level]} + 5'd1 >= {1'b0, max_age}) begin
          next_set[level] = 1'b0;
          next_age[level] = 4'd0;
        end else begin
          next_age[level] = word_age[level] + 4'd1;
        end
      end
    end
  end

  for (genvar phase = 0; phase < 16; phase++) begin : g_word
    logic [15:0]      set;
    logic [15:0][3:0] age;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        set <= '0;
        age <= '0;
      end else if (clear) begin
        set <= '0;
        age <= '0;
      end else if (wr_en && wr_phase == phase) begin
        for (int level = 0; level < 16; level++) begin
          if (wr_mask[level]) begin
            set[level] <= next_set[level];
            age[level] <= next_age[level];
          end
        end
      end
    end

    assign pixel_set[phase] = set;
    assign pixel_age[phase] = age;
  end

  // read sequencing
  state_t     state;
  logic [3:0] step;
  logic       scanning;
  logic       odd;

  assign scanning = (state == SCAN_EVEN) || (state == SCAN_ODD);
  assign odd      = (state == SCAN_ODD);
  assign busy     = (state != IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step  <= 4'd0;
    end else if (clear) begin
      state <= IDLE;
      step  <= 4'd0;
    end else begin
      step <= step + 4'd1;
      case (state)
        IDLE: begin
          step <= 4'd0;
          if (read_start) state <= SCAN_EVEN;
        end
        SCAN_EVEN: if (step == 4'd15) state <= SCAN_ODD;
        SCAN_ODD:  if (step == 4'd15) state <= POLL_ODD;
        POLL_ODD: begin
          if (step == 4'd7) begin
            state <= SPAN;
            step  <= 4'd0;
          end
        end
        SPAN:      if (step == 4'd15) state <= FINISH;
        FINISH:    state <= IDLE;
        default:   state <= IDLE;
      endcase
    end
  end

  // port 2: unit k scans phase 2k, then phase 2k+1, one level a cycle
  logic [7:0]       column_open;
  logic [7:0][3:0]  unit_count;
  logic [7:0][3:0]  unit_start;
  logic [7:0][3:0]  count_next;
  logic [7:0][3:0]  start_next;
  logic [15:0][3:0] run_count;
  logic [15:0][3:0] run_start;

  // level 0 has no mirror on the ladder, so it is read as closed and
  // doubles as the start of each column
  for (genvar unit = 0; unit < 8; unit++) begin : g_unit
    logic [15:0] column;

    assign column            = odd ? pixel_set[2 * unit + 1] : pixel_set[2 * unit];
    assign column_open[unit] = (step != 4'd0) && !column[step];
    assign count_next[unit]  = unit_count[unit] + 4'd1;
    assign start_next[unit]  = (unit_count[unit] == 4'd0) ? step : unit_start[unit];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      unit_count <= '0;
      unit_start <= '0;
      run_count  <= '0;
      run_start  <= '0;
    end else if (scanning) begin
      for (int unit = 0; unit < 8; unit++) begin
        if (column_open[unit]) begin
          unit_count[unit] <= count_next[unit];
          unit_start[unit] <= start_next[unit];
        end else begin
          unit_count[unit] <= 4'd0;
        end
      end

      for (int phase = 0; phase < 16; phase++) begin
        if ((phase % 2 == 1) == odd) begin
          if (step == 4'd0) begin
            run_count[phase] <= 4'd0;
            run_start[phase] <= 4'd0;
          end else if (column_open[phase / 2] && count_next[phase / 2] > run_count[phase]) begin
            run_count[phase] <= count_next[phase / 2];
            run_start[phase] <= start_next[phase / 2];
          end
        end
      end
    end
  end

  // port 3 first pass: even phases during the odd scan, then odd phases
  logic [3:0] poll_phase;
  logic       polling;
  logic [3:0] poll_count;
  logic [3:0] peak;
  logic [7:0] sum;

  assign polling    = (state == SCAN_ODD && step < 4'd8) || (state == POLL_ODD);
  assign poll_phase = {step[2:0], state == POLL_ODD};
  assign poll_count = run_count[poll_phase];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      peak <= 4'd0;
      sum  <= 8'd0;
    end else if (state == IDLE) begin
      peak <= 4'd0;
      sum  <= 8'd0;
    end else if (polling) begin
      if (poll_count > peak) peak <= poll_count;
      sum <= sum + {4'd0, poll_count};
    end
  end

  // port 3 second pass: longest span of phases within one level of the peak
  logic [3:0] span_count;
  logic       near_peak;
  logic       in_span;
  logic [3:0] span_first;
  logic [3:0] first;
  logic [4:0] length;
  logic [4:0] ends;
  logic [3:0] centre;
  logic [3:0] distance;
  logic [4:0] best_length;
  logic [3:0] best_centre;
  logic [3:0] best_distance;

  assign span_count = run_count[step];
  assign near_peak  = ({1'b0, span_count} + 5'd1) >= {1'b0, peak};
  assign first      = in_span ? span_first : step;
  assign length     = {1'b0, step} - {1'b0, first} + 5'd1;
  assign ends       = {1'b0, first} + {1'b0, step};

  // an even-length span has two middle phases, take the one nearer phase 8
  assign centre   = ends[4:1] + {3'd0, ends[0] && ends[4:1] < 4'd8};
  assign distance = (centre >= 4'd8) ? centre - 4'd8 : 4'd8 - centre;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_span       <= 1'b0;
      span_first    <= 4'd0;
      best_length   <= 5'd0;
      best_centre   <= 4'd8;
      best_distance <= 4'd0;
    end else if (state != SPAN) begin
      in_span       <= 1'b0;
      span_first    <= 4'd0;
      best_length   <= 5'd0;
      best_centre   <= 4'd8;
      best_distance <= 4'd0;
    end else if (near_peak) begin
      in_span    <= 1'b1;
      span_first <= first;
      if (length > best_length || (length == best_length && distance < best_distance)) begin
        best_length   <= length;
        best_centre   <= centre;
        best_distance <= distance;
      end
    end else begin
      in_span <= 1'b0;
    end
  end

  // results
  logic [3:0] centre_count;
  logic [3:0] centre_start;

  assign centre_count = run_count[best_centre];
  assign centre_start = run_start[best_centre];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done       <= 1'b0;
      max_run    <= 4'd0;
      best_phase <= 4'd0;
      mid_half   <= 5'd0;
      area       <= 8'd0;
    end else begin
      done <= 1'b0;
      if (state == FINISH && !clear) begin
        done       <= 1'b1;
        max_run    <= peak;
        best_phase <= best_centre;
        area       <= sum;
        if (centre_count == 4'd0)
          mid_half <= 5'd0;
        else
          mid_half <= {centre_start, 1'b0} + {1'b0, centre_count} - 5'd1;
      end
    end
  end

endmodule
