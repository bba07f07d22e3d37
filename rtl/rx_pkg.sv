package rx_pkg;

  // register addresses, control and configuration
  localparam logic [5:0] REG_CTRL        = 6'h00;
  localparam logic [5:0] REG_MAX_AGE     = 6'h01;
  localparam logic [5:0] REG_TRIM_RATIO  = 6'h02;
  localparam logic [5:0] REG_START_BAND  = 6'h03;
  localparam logic [5:0] REG_BAND_WINDOW = 6'h04;
  localparam logic [5:0] REG_FINE_WINDOW = 6'h05;
  localparam logic [5:0] REG_DWELL       = 6'h06;
  localparam logic [5:0] REG_AREA_FLOOR  = 6'h07;
  localparam logic [5:0] REG_INIT_BOOST  = 6'h08;
  localparam logic [5:0] REG_PRBS_HOLD   = 6'h09;

  // register addresses, status and results
  localparam logic [5:0] REG_STATUS      = 6'h10;
  localparam logic [5:0] REG_STATE       = 6'h11;
  localparam logic [5:0] REG_FAIL_CODE   = 6'h12;
  localparam logic [5:0] REG_BAND        = 6'h13;
  localparam logic [5:0] REG_FINE        = 6'h14;
  localparam logic [5:0] REG_FINE_ACQ    = 6'h15;
  localparam logic [5:0] REG_BOOST       = 6'h16;
  localparam logic [5:0] REG_DATA_PHASE  = 6'h17;
  localparam logic [5:0] REG_LEVEL       = 6'h18;
  localparam logic [5:0] REG_TRIM_D0     = 6'h19;
  localparam logic [5:0] REG_TRIM_D1     = 6'h1A;
  localparam logic [5:0] REG_TRIM_E0     = 6'h1B;
  localparam logic [5:0] REG_TRIM_E1     = 6'h1C;
  localparam logic [5:0] REG_TRIM_MON    = 6'h1D;
  localparam logic [5:0] REG_OFFSET_D0   = 6'h1E;
  localparam logic [5:0] REG_OFFSET_D1   = 6'h1F;
  localparam logic [5:0] REG_AREA_0      = 6'h20;
  localparam logic [5:0] REG_AREA_1      = 6'h21;
  localparam logic [5:0] REG_AREA_2      = 6'h22;
  localparam logic [5:0] REG_AREA_3      = 6'h23;
  localparam logic [5:0] REG_BEST_PHASE  = 6'h24;
  localparam logic [5:0] REG_MID_HALF    = 6'h25;
  localparam logic [5:0] REG_MAX_RUN     = 6'h26;
  localparam logic [5:0] REG_TRAIN_COUNT = 6'h27;
  localparam logic [5:0] REG_PRBS_BITS_L = 6'h28;
  localparam logic [5:0] REG_PRBS_BITS_H = 6'h29;
  localparam logic [5:0] REG_PRBS_ERRS_L = 6'h2A;
  localparam logic [5:0] REG_PRBS_ERRS_H = 6'h2B;
  localparam logic [5:0] REG_ELAPSED     = 6'h2D;
  localparam logic [5:0] REG_ID          = 6'h3F;

  // control bits, written as one-cycle commands
  localparam int CTRL_START      = 0;
  localparam int CTRL_TRAIN      = 1;
  localparam int CTRL_PRBS_CLEAR = 2;

  // status bits
  localparam int STATUS_DONE      = 0;
  localparam int STATUS_FAIL      = 1;
  localparam int STATUS_BUSY      = 2;
  localparam int STATUS_LOCKED    = 3;
  localparam int STATUS_PRBS_SYNC = 4;

  // reset values
  localparam logic [3:0]  MAX_AGE_RESET     = 4'd0;
  localparam logic [15:0] TRIM_RATIO_RESET  = 16'h1000;
  localparam logic [3:0]  START_BAND_RESET  = 4'd8;
  localparam logic [9:0]  BAND_WINDOW_RESET = 10'd64;
  localparam logic [9:0]  FINE_WINDOW_RESET = 10'd64;
  localparam logic [15:0] DWELL_RESET       = 16'd512;
  localparam logic [7:0]  AREA_FLOOR_RESET  = 8'd40;
  localparam logic [1:0]  INIT_BOOST_RESET  = 2'd2;
  localparam logic [15:0] ID_VALUE          = 16'h4B45;

  typedef enum logic [3:0] {
    ST_IDLE  = 4'd0,
    ST_BIAS  = 4'd1,
    ST_FREQ  = 4'd2,
    ST_TRIM  = 4'd3,
    ST_LOCK  = 4'd4,
    ST_TRAIN = 4'd5,
    ST_RUN   = 4'd6,
    ST_FAIL  = 4'd7
  } seq_state_t;

  typedef enum logic [3:0] {
    FAIL_NONE          = 4'd0,
    FAIL_NO_CLOCK      = 4'd1,
    FAIL_FREQ_TIMEOUT  = 4'd2,
    FAIL_FINE_RAIL     = 4'd3,
    FAIL_TRIM_TIMEOUT  = 4'd4,
    FAIL_TRIM_RAIL     = 4'd5,
    FAIL_LOCK_TIMEOUT  = 4'd6,
    FAIL_TRAIN_TIMEOUT = 4'd7,
    FAIL_AREA_FLOOR    = 4'd8,
    FAIL_CDR_RAIL      = 4'd9
  } fail_code_t;

  // sequencer time-outs in clk_ref cycles
  localparam int BIAS_SETTLE_CYCLES   = 256;
  localparam int BIAS_TIMEOUT_CYCLES  = 1024;
  localparam int FREQ_TIMEOUT_CYCLES  = 5000;
  localparam int TRIM_TIMEOUT_CYCLES  = 16384;
  localparam int LOCK_TIMEOUT_CYCLES  = 2500;
  localparam int TRAIN_TIMEOUT_CYCLES = 187500;

endpackage
