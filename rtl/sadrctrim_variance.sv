// Record variance estimator

module sadrctrim_variance #(
  parameter int SAMPLES = 1024
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic signed [19:0] y,
  input  logic               y_strobe,
  input  logic               mac_busy,
  input  logic [27:0]        mac_high,
  output logic               mac_start,
  output logic               mac_clear,
  output logic               mac_subtract,
  output logic               mac_from_acc,
  output logic [22:0]        mac_value,
  output logic [21:0]        cost,
  output logic               cost_strobe
);

  localparam int DISCARD = 13;
  localparam int KEPT = SAMPLES - DISCARD;
  localparam int COUNT_BITS = $clog2(SAMPLES);

  typedef enum logic [2:0] {COLLECT, SCALE, SCALE_WAIT, MEAN, MEAN_WAIT, DONE} state_t;

  state_t             state;
  logic [COUNT_BITS-1:0] count;
  logic signed [19:0] reference;
  logic signed [20:0] difference;
  logic signed [12:0] deviation;
  logic [12:0]        magnitude;
  logic signed [22:0] sum;
  logic [22:0]        sum_magnitude;
  logic               kept;

  // deviation from the first kept sample, saturated to 13 bits
  assign kept = y_strobe && (state == COLLECT) && (count >= COUNT_BITS'(DISCARD));
  assign difference = (count == COUNT_BITS'(DISCARD)) ? 21'sd0 : 21'(y) - 21'(reference);
  assign deviation = (difference > 21'sd4095) ? 13'sd4095 : (difference < -21'sd4096) ? -13'sd4096 : 13'(difference);
  assign magnitude = deviation[12] ? 13'(-deviation) : 13'(deviation);
  assign sum_magnitude = sum[22] ? 23'(-sum) : 23'(sum);

  // requests to the shared multiply-accumulate, zero while idle; the value is the multiplier, and the
  // multiplicand too unless the accumulator is
  always_comb begin
    mac_start = 1'b0;
    mac_clear = 1'b0;
    mac_subtract = 1'b0;
    mac_from_acc = 1'b0;
    mac_value = '0;
    if (kept) begin
      mac_start = 1'b1;
      mac_clear = (count == COUNT_BITS'(DISCARD));
      mac_value = 23'(magnitude);
    end else if (state == SCALE && !mac_busy) begin
      mac_start = 1'b1;
      mac_clear = 1'b1;
      mac_from_acc = 1'b1;
      mac_value = 23'(KEPT);
    end else if (state == MEAN && !mac_busy) begin
      mac_start = 1'b1;
      mac_subtract = 1'b1;
      mac_value = sum_magnitude;
    end
  end

  // cost = (KEPT * sum of squares - sum^2) / 2^17, saturated; mac_high is the accumulator over 2^17
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= DONE;
      count <= '0;
      reference <= '0;
      sum <= '0;
      cost <= '0;
      cost_strobe <= 1'b0;
    end else if (clear) begin
      state <= COLLECT;
      count <= '0;
      reference <= '0;
      sum <= '0;
      cost_strobe <= 1'b0;
    end else begin
      cost_strobe <= 1'b0;
      case (state)
        COLLECT: if (y_strobe) begin
          if (count == COUNT_BITS'(DISCARD)) reference <= y;
          if (kept) sum <= sum + 23'(deviation);
          count <= count + 1'b1;
          if (count == COUNT_BITS'(SAMPLES - 1)) state <= SCALE;
        end
        SCALE: if (!mac_busy) state <= SCALE_WAIT;
        SCALE_WAIT: if (!mac_busy) state <= MEAN;
        MEAN: if (!mac_busy) state <= MEAN_WAIT;
        MEAN_WAIT: if (!mac_busy) begin
          cost <= (|mac_high[27:22]) ? '1 : mac_high[21:0];
          cost_strobe <= 1'b1;
          state <= DONE;
        end
        default: ;
      endcase
    end
  end

endmodule
