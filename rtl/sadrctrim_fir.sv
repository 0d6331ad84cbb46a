// Transposed FIR decimating by 4

module sadrctrim_fir (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic [3:0]         tick,
  input  logic [12:0]        sample,
  input  logic               sample_ready,
  output logic signed [19:0] y,
  output logic               y_strobe
);

  // A record start restarts the sample count only. A partial sum left from the previous record
  // reaches no output past the seventh, and the variance discards the first 13.

  // Eight partial sums circulate one place per clock, so each passes the adder twice per sample,
  // once for each signed half of its tap. The sum at the head has the id tick mod 8 and belongs to
  // the output whose index is that id modulo 8.
  logic signed [23:0] ring [8];
  logic [4:0]         count;
  logic [2:0]         id;
  logic [2:0]         lag;
  logic [1:0]         phase;
  logic               high;
  logic               first;
  logic               last;
  logic signed [4:0]  half;
  logic signed [17:0] product;
  logic signed [23:0] addend;
  logic signed [23:0] result;

  // tap of the sum at the head
  assign id = tick[2:0];
  assign high = tick[3];
  assign phase = count[1:0];
  assign lag = id - count[4:2];
  assign first = (lag == 3'd7) && (phase == 2'd0) && !high;
  assign last = (lag == 3'd0) && (phase == 2'd3) && high;

  sadrctrim_fir_taps taps (
    .tap  ({lag, ~phase}),
    .high (high),
    .half (half)
  );

  // multiply and accumulate
  assign product = $signed({1'b0, sample}) * half;
  assign addend = high ? 24'(product) <<< 5 : 24'(product);
  assign result = (first ? 24'sd0 : ring[0]) + addend;

  // output when the last tap is in, truncated to 2^-6
  assign y = result[23:4];
  assign y_strobe = sample_ready && last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index < 8; index++) ring[index] <= '0;
    end else begin
      for (int index = 0; index < 7; index++) ring[index] <= ring[index + 1];
      ring[7] <= sample_ready ? result : ring[0];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else if (clear) count <= '0;
    else if (sample_ready && tick == 4'd15) count <= count + 5'd1;
  end

endmodule
