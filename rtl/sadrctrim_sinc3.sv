// Sinc3 decimator by 16

module sadrctrim_sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        bit_in,
  output logic [3:0]  tick,
  output logic [12:0] sample,
  output logic        sample_ready
);

  logic [12:0] integral1, integral2, integral3;
  logic [12:0] delay1, delay2, delay3;
  logic [12:0] sum1, sum2, sum3;
  logic [12:0] comb1, comb2, comb3;

  // integrators at the bit rate; a 1 bit counts 1, a 0 bit counts 0, and 13 bits hold 16^3 exactly
  assign sum1 = integral1 + 13'(bit_in);
  assign sum2 = integral2 + sum1;
  assign sum3 = integral3 + sum2;

  // combs at the sample rate
  assign comb1 = sum3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // A record start restarts the phase only. What the integrators and combs hold from before adds a
  // polynomial of degree 2 to the third integral, which the three combs remove from the fourth sample on,
  // and the first three samples reach only outputs that the variance discards.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      sample <= '0;
    end else begin
      integral1 <= sum1;
      integral2 <= sum2;
      integral3 <= sum3;
      if (tick == 4'd15) begin
        delay1 <= sum3;
        delay2 <= comb1;
        delay3 <= comb2;
        sample <= comb3;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick <= '0;
      sample_ready <= 1'b0;
    end else if (clear) begin
      tick <= '0;
      sample_ready <= 1'b0;
    end else begin
      tick <= tick + 4'd1;
      if (tick == 4'd15) sample_ready <= 1'b1;
    end
  end

endmodule
