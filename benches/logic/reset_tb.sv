// Outputs after reset

`timescale 1ns / 1ps

module reset_tb;

  localparam int CYCLES = 5000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        code_force = 1'b0;
  logic [3:0]  code_set = 4'd9;
  logic        bit_in = 1'b0;
  logic [3:0]  code;
  logic        cal;
  logic        cal_done;
  logic [31:0] pattern = 32'h1234_5678;
  int          unknown = 0;
  int          observed = 0;

  sadrctrim_cal dut (.clk, .rst_n, .bit_in, .code_force, .code_set, .code, .cal, .cal_done);

  always #195.3125 clk = ~clk;

  // a busy bitstream from a shift register
  always @(posedge clk) begin
    pattern <= {pattern[30:0], pattern[31] ^ pattern[21] ^ pattern[1] ^ pattern[0]};
    bit_in <= pattern[31];
  end

  // count unknown output bits at every falling edge from the first reset on
  task automatic observe(input int cycles);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      observed++;
      for (int b = 0; b < 4; b++) if ($isunknown(code[b])) unknown++;
      if ($isunknown(cal)) unknown++;
      if ($isunknown(cal_done)) unknown++;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    $display("reset held for 4 cycles, released, then a second reset and code_force after %0d cycles", CYCLES);
    observe(4);
    rst_n = 1'b1;
    observe(CYCLES);
    rst_n = 1'b0;
    observe(4);
    rst_n = 1'b1;
    observe(100);
    code_force = 1'b1;
    observe(100);
    code_force = 1'b0;
    observe(CYCLES);
    $display("observed cycles: %0d", observed);
    $display("unknown outputs: %0d", unknown);
    $finish;
  end

endmodule
