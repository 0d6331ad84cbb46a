// Calibration logic

module sadrctrim_cal #(
  parameter int RECORD_OUTPUTS = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bit_in,
  input  logic       code_force,
  input  logic [3:0] code_set,
  output logic [3:0] code,
  output logic       cal,
  output logic       cal_done
);

  logic               record_start;
  logic [3:0]         tick;
  logic [12:0]        sample;
  logic               sample_ready;
  logic signed [19:0] y;
  logic               y_strobe;
  logic [21:0]        cost;
  logic               cost_strobe;

  logic               mac_start, variance_start, search_start;
  logic               mac_clear, variance_clear, search_clear;
  logic               mac_subtract, variance_subtract, search_subtract;
  logic               mac_from_acc;
  logic [44:0]        mac_operand, search_operand;
  logic [22:0]        mac_multiplier, variance_value, search_multiplier;
  logic               mac_busy;
  logic [44:0]        mac_acc;

  // measure chain
  sadrctrim_sinc3 sinc3 (
    .clk, .rst_n, .clear (record_start), .bit_in,
    .tick, .sample, .sample_ready
  );

  sadrctrim_fir fir (
    .clk, .rst_n, .clear (record_start), .tick, .sample, .sample_ready,
    .y, .y_strobe
  );

  sadrctrim_variance #(.SAMPLES (RECORD_OUTPUTS)) variance (
    .clk, .rst_n, .clear (record_start), .y, .y_strobe,
    .mac_busy, .mac_high (mac_acc[44:17]),
    .mac_start (variance_start), .mac_clear (variance_clear), .mac_subtract (variance_subtract),
    .mac_from_acc, .mac_value (variance_value),
    .cost, .cost_strobe
  );

  // the two users take turns, and each drives zeros while it has no request
  assign mac_start = variance_start | search_start;
  assign mac_clear = variance_clear | search_clear;
  assign mac_subtract = variance_subtract | search_subtract;
  assign mac_operand = 45'(variance_value) | search_operand;
  assign mac_multiplier = variance_value | search_multiplier;

  sadrctrim_mac mac (
    .clk, .rst_n, .start (mac_start), .clear (mac_clear), .subtract (mac_subtract),
    .from_acc (mac_from_acc), .operand (mac_operand), .multiplier (mac_multiplier),
    .busy (mac_busy), .acc (mac_acc)
  );

  sadrctrim_search search (
    .clk, .rst_n, .code_force, .code_set, .cost, .cost_strobe,
    .mac_busy, .mac_negative (mac_acc[44]),
    .mac_start (search_start), .mac_clear (search_clear), .mac_subtract (search_subtract),
    .mac_operand (search_operand), .mac_multiplier (search_multiplier),
    .record_start, .code, .cal, .cal_done
  );

endmodule
