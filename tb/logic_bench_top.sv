`timescale 1ps / 1fs

module logic_bench_top;

  model_top model ();

  // one line per finished training, from the trainer's own registers
  int   fd = 0;
  logic [7:0] last_count = '0;

  always @(posedge model.clk_ref) begin
    if (model.logic_core.train_count != last_count) begin
      last_count = model.logic_core.train_count;
      if (fd == 0) fd = $fopen({model.out_dir, "/logic.txt"}, "w");
      if (fd == 0) $fatal(1, "cannot write %s/logic.txt", model.out_dir);
      $fdisplay(fd, "training %0d area %0d %0d %0d %0d best_phase %0d mid_half %0d max_run %0d boost %0d data_phase %0d trim_d0 %0d trim_d1 %0d offset_d0 %0d offset_d1 %0d floor_fail %0d ratio %0d",
                model.logic_core.train_count,
                model.logic_core.boost_area[0], model.logic_core.boost_area[1],
                model.logic_core.boost_area[2], model.logic_core.boost_area[3],
                model.logic_core.final_phase, model.logic_core.final_mid_half, model.logic_core.final_max_run,
                model.logic_core.trained_boost, $signed(model.logic_core.trained_phase),
                $signed(model.logic_core.trained_d0), $signed(model.logic_core.trained_d1),
                $signed(model.logic_core.trim_code[0]), $signed(model.logic_core.trim_code[1]),
                model.logic_core.floor_fail, model.logic_core.trim_ratio_250);
      $fflush(fd);
    end
  end

  // dco frequency just after acquisition, selector pull included, from the
  // time of 256 ring cycles to average out the jitter
  int  ring_edges = 0;
  real first_edge = 0.0;

  always @(posedge model.ring) begin
    if (model.logic_core.acq_done && ring_edges <= 256) begin
      if (ring_edges == 0) first_edge = $realtime;
      if (ring_edges == 256) begin
        int acquisition_fd;
        acquisition_fd = $fopen({model.out_dir, "/acquisition.txt"}, "w");
        if (acquisition_fd == 0) $fatal(1, "cannot write %s/acquisition.txt", model.out_dir);
        $fdisplay(acquisition_fd, "dco_hz = %.3f", 256.0e12 / ($realtime - first_edge));
        $fclose(acquisition_fd);
      end
      ring_edges++;
    end
  end

endmodule
