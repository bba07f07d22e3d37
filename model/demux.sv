`timescale 1ps / 1fs

module demux
  import model_pkg::*;
#(
  parameter int INDEX = S_D0
) (
  input  logic       clk,
  input  logic       div,
  input  logic       d,
  input  logic       sample,
  output logic       rclk,
  output logic [1:0] q,
  output int         violations
);

  // q0 and q1 change together a clock to q after the rising rclk edge: q1 is d at that edge, q0 is d
  // at the falling edge before it
  localparam int KEPT = 8;

  logic latched;
  real q0_time [$];
  real q1_time [$];
  bit q0_value [$];
  bit q1_value [$];

  initial begin
    rclk = 1'b0;
    latched = 1'b0;
    q = '0;
    violations = 0;
  end

  // retiming: div taken at the falling slicer clock edge
  always @(posedge clk) begin
    fork
      begin
        automatic logic taken;
        #(clock_high_ps[INDEX]);
        taken = div;
        #(demux_retime_ps[INDEX]);
        if (taken != rclk) begin
          rclk = taken;
          if (rclk) begin
            schedule(q0_time, q0_value, latched, demux_cq_ps[2 * INDEX]);
            schedule(q1_time, q1_value, d, demux_cq_ps[2 * INDEX + 1]);
          end else begin
            latched = d;
          end
        end
      end
    join_none
  end

  // each queue holds the instants at which its output changes and the level after each
  function automatic void schedule(ref real times [$], ref bit values [$], input bit value, input real cq [2]);
    if (values.size() > 0 ? values[$] == value : value == 1'b0) return;
    times.push_back($realtime + cq[value ? 0 : 1]);
    values.push_back(value);
    if (times.size() > KEPT) begin
      void'(times.pop_front());
      void'(values.pop_front());
    end
  endfunction

  // the level that a first-rank flop clocked at t takes, and whether a change falls between its setup and hold
  function automatic bit captured(ref real times [$], ref bit values [$], input real t, output bit violated);
    bit level;
    level = 1'b0;
    violated = 1'b0;
    foreach (times[k]) begin
      if (times[k] <= t) level = values[k];
      if (times[k] > t - rank_setup_ps && times[k] < t + rank_hold_ps) violated = 1'b1;
    end
    return level;
  endfunction

  // a violated flop resolves either way, so it takes a random level
  function automatic bit take(ref real times [$], ref bit values [$]);
    bit violated;
    bit level;
    level = captured(times, values, $realtime + RANK_LEAD_PS, violated);
    if (violated) begin
      level = 1'($urandom);
      violations++;
    end
    return level;
  endfunction

  always @(posedge sample) begin
    q[0] = take(q0_time, q0_value);
    q[1] = take(q1_time, q1_value);
  end

endmodule
