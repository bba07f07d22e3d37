module regs
  import rx_pkg::*;
(
  input  logic             clk,
  input  logic             rst_n,
  input  logic [5:0]       reg_addr,
  input  logic [15:0]      reg_wdata,
  input  logic             reg_we,
  output logic [15:0]      reg_rdata,

  // commands and configuration
  output logic             start,
  output logic             train,
  output logic             prbs_clear,
  output logic [3:0]       max_age,
  output logic [15:0]      trim_ratio,
  output logic [3:0]       start_band,
  output logic [9:0]       band_window,
  output logic [9:0]       fine_window,
  output logic [13:0]      dwell_cycles,
  output logic [7:0]       area_floor,
  output logic [1:0]       init_boost,
  output logic             prbs_hold,

  // status
  input  logic             done,
  input  logic             fail,
  input  logic             busy,
  input  logic             locked,
  input  logic             prbs_sync,
  input  seq_state_t       state,
  input  fail_code_t       fail_code,
  input  logic [3:0]       band,
  input  logic [7:0]       fine,
  input  logic [7:0]       fine_acq,
  input  logic [1:0]       boost,
  input  logic [3:0]       data_phase,
  input  logic [3:0]       level,
  input  logic [3:0]       sel_mon,
  input  logic [4:0][6:0]  trim_code,
  input  logic [6:0]       offset_d0,
  input  logic [6:0]       offset_d1,
  input  logic [3:0][7:0]  boost_area,
  input  logic [3:0]       best_phase,
  input  logic [4:0]       mid_half,
  input  logic [3:0]       max_run,
  input  logic [7:0]       train_count,
  input  logic [31:0]      prbs_bits,
  input  logic [31:0]      prbs_errors,
  input  logic [15:0]      elapsed
);

  logic [15:0] dwell;

  assign dwell_cycles = (dwell[15:2] == 14'd0) ? 14'd1 : dwell[15:2];

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start       <= 1'b0;
      train       <= 1'b0;
      prbs_clear  <= 1'b0;
      max_age     <= MAX_AGE_RESET;
      trim_ratio  <= TRIM_RATIO_RESET;
      start_band  <= START_BAND_RESET;
      band_window <= BAND_WINDOW_RESET;
      fine_window <= FINE_WINDOW_RESET;
      dwell       <= DWELL_RESET;
      area_floor  <= AREA_FLOOR_RESET;
      init_boost  <= INIT_BOOST_RESET;
      prbs_hold   <= 1'b0;
    end else begin
      start      <= reg_we && reg_addr == REG_CTRL && reg_wdata[CTRL_START];
      train      <= reg_we && reg_addr == REG_CTRL && reg_wdata[CTRL_TRAIN];
      prbs_clear <= reg_we && reg_addr == REG_CTRL && reg_wdata[CTRL_PRBS_CLEAR];
      if (reg_we) begin
        case (reg_addr)
          REG_MAX_AGE:     max_age     <= reg_wdata[3:0];
          REG_TRIM_RATIO:  trim_ratio  <= reg_wdata;
          REG_START_BAND:  start_band  <= reg_wdata[3:0];
          REG_BAND_WINDOW: band_window <= reg_wdata[9:0];
          REG_FINE_WINDOW: fine_window <= reg_wdata[9:0];
          REG_DWELL:       dwell       <= reg_wdata;
          REG_AREA_FLOOR:  area_floor  <= reg_wdata[7:0];
          REG_INIT_BOOST:  init_boost  <= reg_wdata[1:0];
          REG_PRBS_HOLD:   prbs_hold   <= reg_wdata[0];
          default: ;
        endcase
      end
    end
  end

  // reads
  logic [15:0] status;

  always_comb begin
    status                   = '0;
    status[STATUS_DONE]      = done;
    status[STATUS_FAIL]      = fail;
    status[STATUS_BUSY]      = busy;
    status[STATUS_LOCKED]    = locked;
    status[STATUS_PRBS_SYNC] = prbs_sync;
  end

  function automatic logic [15:0] signed_trim(input logic [6:0] code);
    return {{9{code[6]}}, code};
  endfunction

  always_comb begin
    case (reg_addr)
      REG_MAX_AGE:     reg_rdata = {12'd0, max_age};
      REG_TRIM_RATIO:  reg_rdata = trim_ratio;
      REG_START_BAND:  reg_rdata = {12'd0, start_band};
      REG_BAND_WINDOW: reg_rdata = {6'd0, band_window};
      REG_FINE_WINDOW: reg_rdata = {6'd0, fine_window};
      REG_DWELL:       reg_rdata = dwell;
      REG_AREA_FLOOR:  reg_rdata = {8'd0, area_floor};
      REG_INIT_BOOST:  reg_rdata = {14'd0, init_boost};
      REG_PRBS_HOLD:   reg_rdata = {15'd0, prbs_hold};
      REG_STATUS:      reg_rdata = status;
      REG_STATE:       reg_rdata = {12'd0, state};
      REG_FAIL_CODE:   reg_rdata = {12'd0, fail_code};
      REG_BAND:        reg_rdata = {12'd0, band};
      REG_FINE:        reg_rdata = {8'd0, fine};
      REG_FINE_ACQ:    reg_rdata = {8'd0, fine_acq};
      REG_BOOST:       reg_rdata = {14'd0, boost};
      REG_DATA_PHASE:  reg_rdata = {{12{data_phase[3]}}, data_phase};
      REG_LEVEL:       reg_rdata = {4'd0, sel_mon, 4'd0, level};
      REG_TRIM_D0:     reg_rdata = signed_trim(trim_code[0]);
      REG_TRIM_D1:     reg_rdata = signed_trim(trim_code[1]);
      REG_TRIM_E0:     reg_rdata = signed_trim(trim_code[2]);
      REG_TRIM_E1:     reg_rdata = signed_trim(trim_code[3]);
      REG_TRIM_MON:    reg_rdata = signed_trim(trim_code[4]);
      REG_OFFSET_D0:   reg_rdata = signed_trim(offset_d0);
      REG_OFFSET_D1:   reg_rdata = signed_trim(offset_d1);
      REG_AREA_0:      reg_rdata = {8'd0, boost_area[0]};
      REG_AREA_1:      reg_rdata = {8'd0, boost_area[1]};
      REG_AREA_2:      reg_rdata = {8'd0, boost_area[2]};
      REG_AREA_3:      reg_rdata = {8'd0, boost_area[3]};
      REG_BEST_PHASE:  reg_rdata = {12'd0, best_phase};
      REG_MID_HALF:    reg_rdata = {11'd0, mid_half};
      REG_MAX_RUN:     reg_rdata = {12'd0, max_run};
      REG_TRAIN_COUNT: reg_rdata = {8'd0, train_count};
      REG_PRBS_BITS_L: reg_rdata = prbs_bits[15:0];
      REG_PRBS_BITS_H: reg_rdata = prbs_bits[31:16];
      REG_PRBS_ERRS_L: reg_rdata = prbs_errors[15:0];
      REG_PRBS_ERRS_H: reg_rdata = prbs_errors[31:16];
      REG_ELAPSED:     reg_rdata = elapsed;
      REG_ID:          reg_rdata = ID_VALUE;
      default:         reg_rdata = 16'd0;
    endcase
  end

endmodule
