// Calibration logic bench

`timescale 1ns / 1ps

// The records of the second search are shortened to a quarter when the bench is compiled with
// -DSHORT_RECORDS, to keep the bench within its run time; the first search always runs at full length.
module cal_tb;

`ifdef SHORT_RECORDS
  localparam int OUTPUTS = 256;
`else
  localparam int OUTPUTS = 1024;
`endif
  localparam int SAMPLES = OUTPUTS * 4;
  localparam int RECORD = SAMPLES * 16;
  localparam int DISCARD = 13;
  localparam int KEPT = OUTPUTS - DISCARD;
  localparam longint COST_TOP = (64'd1 << 22) - 1;
  localparam int RECORD_TIMEOUT = RECORD + 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       code_force = 1'b0;
  logic [3:0] code_set = 4'd0;
  logic       bit_in;
  logic [3:0] code;
  logic       cal;
  logic       cal_done;
  logic       model_bit;
  logic       synthetic_bit = 1'b0;
  logic       use_synthetic = 1'b0;

  int failures = 0;
  int checks = 0;

  sadrctrim_cal #(.RECORD_OUTPUTS (OUTPUTS)) dut (.clk, .rst_n, .bit_in, .code_force, .code_set, .code, .cal, .cal_done);

`ifdef STAND_IN
  logic_stand_in model (.clk, .cal, .code, .bit_out (model_bit));
`else
  sadrctrim_model model (.clk, .cal, .code, .bit_out (model_bit));
`endif

  assign bit_in = use_synthetic ? synthetic_bit : model_bit;

  always #195.3125 clk = ~clk;

  // reset falls before the first clock edge, so that no X code reaches the model
  initial #1 rst_n = 1'b0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time / 1000, what);
    end
  endtask

  // taps from the RTL's generated table, itself checked against loop.design_fir by the unit tests
  logic [4:0]        tap_index;
  logic              tap_high;
  logic signed [4:0] tap_half;
  longint            taps [32];

  sadrctrim_fir_taps tap_table (.tap (tap_index), .high (tap_high), .half (tap_half));

  initial begin
    for (int k = 0; k < 32; k++) begin
      longint low;
      tap_index = 5'(k);
      tap_high = 1'b0;
      #1;
      low = tap_half;
      tap_high = 1'b1;
      #1;
      taps[k] = longint'(tap_half) * 32 + low;
    end
  end

  // bit-exact measure: sinc3 of 1/0 bits from cleared state, FIR, deviations after the discard
  function automatic longint reference_cost(input bit bits[], input int count);
    longint integral1 = 0, integral2 = 0, integral3 = 0;
    longint delay1 = 0, delay2 = 0, delay3 = 0;
    longint samples [SAMPLES];
    longint outputs [OUTPUTS];
    longint first = 0, second = 0, deviation, total;
    for (int n = 0; n < count; n++) begin
      integral1 += bits[n];
      integral2 += integral1;
      integral3 += integral2;
      if (n % 16 == 15) begin
        longint comb1, comb2;
        comb1 = integral3 - delay1;
        delay1 = integral3;
        comb2 = comb1 - delay2;
        delay2 = comb1;
        samples[n / 16] = comb2 - delay3;
        delay3 = comb2;
      end
    end
    for (int m = 0; m < OUTPUTS; m++) begin
      total = 0;
      for (int k = 0; k < 32; k++)
        if (4 * m + 3 - k >= 0) total += taps[k] * samples[4 * m + 3 - k];
      outputs[m] = total >>> 4;
    end
    for (int m = DISCARD; m < OUTPUTS; m++) begin
      deviation = outputs[m] - outputs[DISCARD];
      if (deviation > 4095) deviation = 4095;
      if (deviation < -4096) deviation = -4096;
      first += deviation;
      second += deviation * deviation;
    end
    total = (KEPT * second - first * first) >>> 17;
    return (total > COST_TOP) ? COST_TOP : total;
  endfunction

  // record capture from the clearing edge on
  bit     record_bits [];
  int     record_count = 0;
  bit     capturing = 1'b0;
  logic [3:0] record_code;
  int     records = 0;
  int     starts_since_reset = 0;
  int     cycles_since_release = 0;

  initial record_bits = new[RECORD + 64];

  // search rule of loop.search on the costs the RTL reports
  typedef enum {EXPECT_RECORD, EXPECT_CHOICE} expect_t;
  expect_t expect_kind;
  int      expect_code;
  bit      expect_second;
  longint  older, newer, first_cost;
  longint  first_records [16];
  int      confirmed_rises = 0;
  int      unconfirmed_rises = 0;
  int      least_choices = 0;
  int      choices = 0;

  task automatic restart_rule();
    expect_kind = EXPECT_RECORD;
    expect_code = 15;
    expect_second = 1'b0;
    for (int c = 0; c < 16; c++) first_records[c] = -1;
  endtask

  task automatic next_code_or_least(input int measured);
    if (measured == 0) begin
      int least = 15;
      for (int c = 15; c >= 0; c--) if (first_records[c] <= first_records[least]) least = c;
      expect_kind = EXPECT_CHOICE;
      expect_code = least;
      least_choices++;
    end else begin
      expect_code = measured - 1;
      expect_second = 1'b0;
    end
  endtask

  task automatic apply_rule(input int measured, input longint cost);
    real reference;
    if (!expect_second) first_records[measured] = cost;
    if (measured == 15) begin
      if (!expect_second) begin
        older = cost;
        expect_second = 1'b1;
      end else begin
        newer = cost;
        expect_code = 14;
        expect_second = 1'b0;
      end
      return;
    end
    reference = real'(older + newer) / 2.0;
    if (real'(cost) > reference * 1.15) begin
      if (expect_second) begin
        expect_kind = EXPECT_CHOICE;
        expect_code = (measured + 2 > 15) ? 15 : measured + 2;
        confirmed_rises++;
        return;
      end
      first_cost = cost;
      expect_second = 1'b1;
      return;
    end
    if (expect_second) unconfirmed_rises++;
    older = newer;
    newer = (expect_second && first_cost < cost) ? first_cost : cost;
    next_code_or_least(measured);
  endtask

  // watch every clock edge
  always @(posedge clk) begin
    if (!rst_n || code_force) begin
      capturing = 1'b0;
    end else begin
      cycles_since_release++;
      if (capturing) begin
        if (record_count < RECORD + 64) record_bits[record_count] = bit_in;
        record_count++;
        if (code !== record_code) begin
          check(1'b0, $sformatf("code moved from %0d to %0d inside a record", record_code, code));
          capturing = 1'b0;
        end
      end

      // a record starts: the decimator clears at this edge
      if (dut.record_start) begin
        starts_since_reset++;
        if (starts_since_reset == 1)
          check(cycles_since_release <= 2, $sformatf("first record starts %0d clocks after reset or force release", cycles_since_release));
        check(expect_kind == EXPECT_RECORD, $sformatf("record at code %0d after the search should have chosen %0d", code, expect_code));
        check(code == 4'(expect_code), $sformatf("record at code %0d, rule expects %0d", code, expect_code));
        check(cal === 1'b1 && cal_done === 1'b0, "cal high and cal_done low while measuring");
        capturing = 1'b1;
        record_count = 0;
        record_code = code;
      end

      // a record's cost: compare with the reference and apply the rule
      if (dut.cost_strobe && capturing) begin
        longint expected;
        capturing = 1'b0;
        records++;
        check(record_count >= RECORD, $sformatf("cost after only %0d bits", record_count));
        expected = reference_cost(record_bits, RECORD);
        check(longint'(dut.cost) == expected, $sformatf("code %0d: RTL cost %0d, reference %0d", record_code, dut.cost, expected));
        check(dut.cost != 0, $sformatf("code %0d: zero cost, the bitstream does not move", record_code));
        $display("record %0d: code %0d cost %0d reference %0d", records, record_code, dut.cost, expected);
        apply_rule(record_code, longint'(dut.cost));
      end

      // the choice
      if (cal_done === 1'b1 && expect_kind == EXPECT_CHOICE && expect_code >= 0) begin
        check(code == 4'(expect_code), $sformatf("chose %0d, rule expects %0d", code, expect_code));
        check(cal === 1'b0, "cal low once the code is chosen");
        $display("choice: code %0d (rule %0d)", code, expect_code);
        choices++;
        expect_code = -1;
      end else if (cal_done === 1'b1 && expect_kind != EXPECT_CHOICE) begin
        check(1'b0, "cal_done before the rule chose a code");
        expect_kind = EXPECT_CHOICE;
        expect_code = -1;
      end
    end
  end

  // synthetic source: first-order modulator of the calibration input, a 3 kHz tone whose power is least at
  // code 9 and rises 2% a code away from it, and a small dither. The tone doubles on the first record of
  // code 11 only, or on every code below 12 when steep.
  real         integrator = 0.0;
  real         phase = 0.0;
  logic [63:0] noise_state = 64'h0123456789abcdef;
  int          spike_code = 11;
  bit          steep = 1'b0;

  function automatic real noise_uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 7);
    noise_state = noise_state ^ (noise_state << 17);
    return (real'(noise_state[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  always @(posedge clk) if (use_synthetic) begin
    real amplitude, value;
    amplitude = 0.005 * (1.0 + 0.01 * ((code > 9) ? code - 9 : 9 - code));
    if (!steep && code == 4'(spike_code) && !expect_second && expect_kind == EXPECT_RECORD) amplitude = 2.0 * amplitude;
    if (steep && code < 12) amplitude = 2.0 * amplitude;
    phase = phase + 2 * 3.14159265358979 * 3e3 * 390.625e-9;
    value = 1.0 / 32 + amplitude * $sin(phase) + 0.003 * $sqrt(-2.0 * $ln(noise_uniform())) * $cos(2 * 3.14159265358979 * noise_uniform());
    integrator = integrator + value - (synthetic_bit ? 1.0 : -1.0);
    synthetic_bit <= (integrator >= 0.0);
  end

  // waits that end the run with a failure instead of hanging
  task automatic wait_costs(input int count, input string what);
    int target = records + count;
    int timeout = count * RECORD_TIMEOUT;
    while (records < target && timeout > 0) begin
      @(posedge clk);
      timeout--;
    end
    check(records >= target, $sformatf("%s: %0d costs did not come", what, count));
  endtask

  task automatic wait_choice(input string what);
    int timeout = 40 * RECORD_TIMEOUT;
    while (cal_done !== 1'b1 && timeout > 0) begin
      @(posedge clk);
      timeout--;
    end
    check(cal_done === 1'b1, $sformatf("%s: no choice", what));
    @(posedge clk);
  endtask

  task automatic release_reset();
    restart_rule();
    starts_since_reset = 0;
    cycles_since_release = 0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic force_for(input int cycles, input logic [3:0] first_set, input logic [3:0] second_set);
    @(negedge clk);
    code_force = 1'b1;
    code_set = first_set;
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      if (n == cycles / 2) code_set = second_set;
      #1;
      check(code === code_set && cal === 1'b0 && cal_done === 1'b0,
            $sformatf("forced: code %0d cal %b cal_done %b, code_set %0d", code, cal, cal_done, code_set));
      check(dut.record_start === 1'b0, "no record while forced");
    end
    restart_rule();
    starts_since_reset = 0;
    cycles_since_release = 0;
    code_force = 1'b0;
  endtask

  task automatic hold_choice();
    int held = 0;
    for (int n = 0; n < 2000; n++) begin
      @(negedge clk);
      if (cal_done === 1'b1 && cal === 1'b0 && dut.record_start === 1'b0) held++;
    end
    check(held == 2000, "choice, cal_done and cal hold after the search");
  endtask

  string scenario;

  initial begin
    restart_rule();
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "model";
    repeat (4) @(negedge clk);

    if (scenario == "model") begin
      // search on the modulator, forced after three records, then run to its choice
      $display("search on the modulator, code_force after the first record, %0d outputs a record", OUTPUTS);
      release_reset();
      wait_costs(1, "modulator search");
      force_for(300, 4'd5, 4'd12);
      wait_choice("modulator search after force");
      hold_choice();
      check(choices == 1, $sformatf("%0d choices, expected 1", choices));
    end else begin
      // synthetic source: reset after two records, a spike on one first record, the least cost
      $display("search on the synthetic source, reset after two records, %0d outputs a record", OUTPUTS);
      use_synthetic = 1'b1;
      release_reset();
      wait_costs(2, "synthetic search");
      repeat (5000) @(negedge clk);
      rst_n = 1'b0;
      repeat (3) begin
        @(negedge clk);
        check(cal_done === 1'b0 && code === 4'd15, "reset: cal_done low and code 15");
      end
      release_reset();
      wait_choice("synthetic search after reset");
      hold_choice();

      // a steep rise below code 12, started by code_force
      $display("search on the synthetic source with a rise below code 12, started by code_force");
      steep = 1'b1;
      force_for(40, 4'd3, 4'd0);
      wait_choice("steep search");
      check(code === 4'd13, $sformatf("steep search chose %0d, expected 13", code));
      hold_choice();
      check(confirmed_rises >= 1, "no confirmed rise was exercised");
      check(unconfirmed_rises >= 1, "no unconfirmed rise was exercised");
      check(least_choices >= 1, "no least-cost choice was exercised");
      check(choices == 2, $sformatf("%0d choices, expected 2", choices));
    end

    $display("records: %0d", records);
    $display("confirmed rises: %0d", confirmed_rises);
    $display("unconfirmed rises: %0d", unconfirmed_rises);
    $display("least choices: %0d", least_choices);
    $display("checks: %0d", checks);
    $display("failures: %0d", failures);
    $finish;
  end

endmodule
