// Shared shift-add multiply-accumulate

module sadrctrim_mac (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        clear,
  input  logic        subtract,
  input  logic        from_acc,
  input  logic [44:0] operand,
  input  logic [22:0] multiplier,
  output logic        busy,
  output logic [44:0] acc
);

  logic [44:0] multiplicand;
  logic [22:0] bits;
  logic        negate;
  logic [44:0] sum;

  assign busy = |bits;

  // one adder for both signs
  assign sum = acc + (multiplicand ^ {45{negate}}) + 45'(negate);

  // one multiplier bit per clock, least significant first; sums wrap modulo 2^45
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc <= '0;
      multiplicand <= '0;
      bits <= '0;
      negate <= 1'b0;
    end else if (start) begin
      multiplicand <= from_acc ? acc : operand;
      bits <= multiplier;
      negate <= subtract;
      if (clear) acc <= '0;
    end else begin
      if (bits[0]) acc <= sum;
      multiplicand <= multiplicand << 1;
      bits <= bits >> 1;
    end
  end

endmodule
