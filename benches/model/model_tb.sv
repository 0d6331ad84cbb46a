// Model bench top

module model_tb;

  logic       clk = 1'b0;
  logic       cal = 1'b0;
  logic [3:0] code = 4'd7;
  logic       bit_out;

  integer schedule, bits, count;
  integer step_code, step_cal, step_periods;
  longint unsigned limit_before;
  string  schedule_path, bits_path;

`ifdef WITH_LOGIC
  logic       rst_n = 1'b0;
  logic       code_force = 1'b0;
  logic [3:0] code_set = 4'd7;
  logic [3:0] logic_code;
  logic       logic_cal, cal_done;
  integer     limit_periods, reset_at;

  sadrctrim_cal search (
    .clk(clk), .rst_n(rst_n), .bit_in(bit_out), .code_force(code_force), .code_set(code_set),
    .code(logic_code), .cal(logic_cal), .cal_done(cal_done)
  );
  assign code = logic_code;
  assign cal = logic_cal;
`endif

  sadrctrim_model modulator (.clk(clk), .cal(cal), .code(code), .bit_out(bit_out));

  // one rising edge per period; the bit is recorded after the edge that decides it
  task automatic tick();
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    if (bits != 0) $fwrite(bits, "%0d", bit_out);
  endtask

  initial begin
    bits = 0;
    if ($value$plusargs("bits=%s", bits_path)) begin
      bits = $fopen(bits_path, "w");
      if (bits == 0) $fatal(1, "cannot write %s", bits_path);
    end

`ifdef WITH_LOGIC
    // run the search to its end, with an optional reset in the middle
    if (!$value$plusargs("limit=%d", limit_periods)) limit_periods = 8000000;
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = -1;
    repeat (4) tick();
    rst_n = 1'b1;
    for (int n = 0; n < limit_periods && !cal_done; n++) begin
      if (n == reset_at) begin
        rst_n = 1'b0;
        repeat (4) tick();
        rst_n = 1'b1;
      end
      tick();
    end
    if (!cal_done) $fatal(1, "search did not finish in %0d periods", limit_periods);
    $display("chosen_code %0d", logic_code);
`else
    // step through the schedule: code, calibration mode and periods per line
    if (!$value$plusargs("schedule=%s", schedule_path)) $fatal(1, "no +schedule");
    schedule = $fopen(schedule_path, "r");
    if (schedule == 0) $fatal(1, "cannot read %s", schedule_path);
    while (!$feof(schedule)) begin
      count = $fscanf(schedule, "%d %d %d\n", step_code, step_cal, step_periods);
      if (count != 3) break;
      code = step_code[3:0];
      cal = step_cal[0];
      limit_before = modulator.limit_count;
      for (int n = 0; n < step_periods; n++) tick();
      if (bits != 0) $fwrite(bits, "\n");
      $display("step_limit %0d", modulator.limit_count - limit_before);
    end
    $fclose(schedule);
`endif

    if (bits != 0) $fclose(bits);
    $display("periods %0d", modulator.periods);
    $display("limit_count %0d", modulator.limit_count);
    $display("clip_count %0d", modulator.clip_count);
    $display("v1_peak %g", modulator.v1_peak);
    $display("v2_peak %g", modulator.v2_peak);
    $finish;
  end

endmodule
