// Stand-in modulator for the logic bench

`timescale 1ns / 1ps

// Second-order feedforward loop of loop/loop.py (ELD, OTA1 clip, v1 limit in calibration mode,
// calibration input and search dither), without the DAC edge asymmetry.
module logic_stand_in #(
  parameter real RC = 1.0
) (
  input  logic       clk,
  input  logic       cal,
  input  logic [3:0] code,
  output logic       bit_out
);

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 390.625e-9;
  localparam real C0 = 7.28e-12;
  localparam real CU = 0.34e-12;
  localparam real K1 = PERIOD / (100e3 * (C0 + 7 * CU));
  localparam real K2 = 0.172;
  localparam real B2 = 1.0 / (2.5 * K2);
  localparam real G = 2 * (1 - $cos(2 * PI * 11.5e3 * PERIOD)) / K2;
  localparam real ELD = 0.08;
  localparam real CLIP = (1.08 - 0.38) / 0.8;
  localparam real LIMIT = 1.238 * 0.4 / 0.8;
  localparam real CAL_INPUT = 1.0 / 32;
  localparam real NOISE_RMS = 100e-6 / 0.8 * 8.0;

  real         x1 = 0.0;
  real         x2 = 0.0;
  real         previous = 1.0;
  logic [63:0] state = 64'h9e3779b97f4a7c15;
  int          seed;

  initial begin
    if ($value$plusargs("seed=%d", seed)) state = state ^ 64'(seed) * 64'h2545f4914f6cdd1d;
    bit_out = 1'b1;
  end

  // uniform in (0, 1) from a xorshift generator
  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  always @(posedge clk) begin
    real alpha, gain, drive, y, bit_value;
    alpha = (C0 + 7 * CU) / ((C0 + code * CU) * RC);
    gain = alpha * K1;
    drive = (cal ? CAL_INPUT : 0.0) + NOISE_RMS * $sqrt(-2.0 * $ln(uniform())) * $cos(2 * PI * uniform());

    // one period of the loop
    y = x1 + B2 * x2;
    bit_value = (y >= 0.0) ? 1.0 : -1.0;
    x2 = x2 + K2 * x1;
    x1 = x1 + gain * drive - gain * (1 - ELD) * bit_value - gain * ELD * previous - alpha * G * x2;
    if (cal && x1 > LIMIT) x1 = LIMIT;
    if (cal && x1 < -LIMIT) x1 = -LIMIT;
    if (x1 > CLIP) x1 = CLIP;
    if (x1 < -CLIP) x1 = -CLIP;
    previous = bit_value;
    bit_out <= (bit_value > 0.0);
  end

endmodule
