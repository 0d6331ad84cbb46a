// Measure chain on a recorded bitstream

`timescale 1ns / 1ps

module measure_tb;

  localparam int WORDS = 1040;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bit_in = 1'b0;
  logic [3:0]  code;
  logic        cal;
  logic        cal_done;
  logic [63:0] words [WORDS];
  int          index = 0;
  int          samples = 0;
  int          outputs = 0;
  string       path;

  sadrctrim_cal dut (
    .clk, .rst_n, .bit_in, .code_force (1'b0), .code_set (4'd0),
    .code, .cal, .cal_done
  );

  always #195.3125 clk = ~clk;

  // load the recording
  initial begin
    #1 rst_n = 1'b0;
    for (int word = 0; word < WORDS; word++) words[word] = 'x;
    if (!$value$plusargs("bits=%s", path)) $fatal(1, "measure_tb: no +bits=FILE");
    $readmemh(path, words);
    if ($isunknown(words[WORDS - 1])) $fatal(1, "measure_tb: %s holds fewer than %0d words", path, WORDS);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  end

  // record bit k is sampled at the k-th edge after the one that clears the decimator
  always @(posedge clk) index <= dut.record_start ? 0 : index + 1;

  always @(negedge clk) begin
    bit_in = words[index / 64][63 - index % 64];
    if ($isunknown(bit_in)) $fatal(1, "measure_tb: unreadable bit %0d in %s", index, path);
  end

  // report sinc3 samples, FIR outputs and the first cost
  always @(negedge clk) begin
    if (rst_n && dut.sinc3.sample_ready && dut.sinc3.tick == 4'd0 && samples < 4096) begin
      $display("sample %0d %0d", samples, dut.sinc3.sample);
      samples++;
    end
    if (dut.fir.y_strobe) begin
      $display("output %0d %0d", outputs, dut.fir.y);
      outputs++;
    end
    if (dut.cost_strobe) begin
      $display("cost %0d", dut.cost);
      $finish;
    end
  end

  initial begin
    #30ms;
    $fatal(1, "measure_tb: no cost after 30 ms");
  end

endmodule
