// sadrctrim real-number modulator model

module sadrctrim_model (
  input  logic       clk,
  input  logic       cal,
  input  logic [3:0] code,
  output logic       bit_out
);

  localparam real PI = 3.14159265358979323846;
  localparam int SECTIONS = 8;

  // circuit figures, set from the +params file
  real period        = 390.625e-9;
  real full_scale    = 0.8;
  real band          = 20.0e3;
  real tau [0:15];
  real idac_r        = 0.4;
  real input_r       = 100.0e3;
  real cal_ratio     = 1.0 / 32.0;
  real cal_isolation = 1.0e-5;
  real loop_delay    = 0.08;
  real asymmetry     = 0.0;
  real ota1_gain     = 3000.0;
  real ota1_gbw      = 20.0e6;
  real ota1_compression = 0.0;
  real ota1_range    = 0.82;
  real ota2_gain     = 1000.0;
  real k2            = 0.172;
  real b1            = 1.0;
  real b2            = 2.3256;
  real resonator     = 0.011453;
  real limit_level   = 0.4952;
  real offset        = 0.0;
  real comparator_noise = 0.0;
  real input_noise   = 0.0;
  real search_dither = 0.0;
  real dac_white     = 0.0;
  real flicker_hz [0:SECTIONS-1];
  real flicker_rms [0:SECTIONS-1];

  // run settings
  real dc_fs     = 0.0;
  real amplitude = 0.0;
  real tone_hz   = 1.0e3;
  real source_ohm = 0.0;
  longint unsigned state = 64'h2545F4914F6CDD1D;

  // loop state in volts, differential
  real v1 = 0.0;
  real v2 = 0.0;
  real previous = 1.0;
  longint unsigned periods = 0;
  longint unsigned limit_count = 0;
  longint unsigned clip_count = 0;
  real flicker [0:SECTIONS-1];
  real flicker_pole [0:SECTIONS-1];
  real v1_peak = 0.0;
  real v2_peak = 0.0;

  initial begin
    string path;
    integer seed;
    for (int index = 0; index < 16; index++)
      tau[index] = 100.0e3 * (7.28e-12 + index * 0.34e-12);
    for (int index = 0; index < SECTIONS; index++) begin
      flicker_hz[index] = 1.0;
      flicker_rms[index] = 0.0;
    end
    bit_out = 1'b1;

    if ($value$plusargs("params=%s", path))
      read_params(path);
    if ($value$plusargs("dc=%f", dc_fs)) ;
    if ($value$plusargs("amplitude=%f", amplitude)) ;
    if ($value$plusargs("tone_hz=%f", tone_hz)) ;
    if ($value$plusargs("source_ohm=%f", source_ohm)) ;
    if ($value$plusargs("seed=%d", seed))
      state = state ^ (64'(unsigned'(seed)) * 64'h9E3779B97F4A7C15);
    for (int index = 0; index < 8; index++)
      void'(random_word());

    // start every flicker section in its steady state, since the slowest outlasts a record
    for (int index = 0; index < SECTIONS; index++) begin
      flicker_pole[index] = $exp(-2.0 * PI * flicker_hz[index] * period);
      flicker[index] = flicker_rms[index] * gaussian();
    end
  end

  // read "name value" lines
  task automatic read_params(input string path);
    integer file;
    integer count;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("sadrctrim_model: cannot open params file %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2)
        set_param(name, value);
      else if (count > 0) begin
        $display("sadrctrim_model: unreadable line in %s after %s", path, name);
        $fatal(1);
      end
      else
        break;
    end
    $fclose(file);
  endtask

  task automatic set_param(input string name, input real value);
    for (int index = 0; index < 16; index++)
      if (name == $sformatf("tau_%0d", index)) begin
        tau[index] = value;
        return;
      end
    for (int index = 0; index < SECTIONS; index++)
      if (name == $sformatf("flicker_hz_%0d", index)) begin
        flicker_hz[index] = value;
        return;
      end
      else if (name == $sformatf("flicker_rms_%0d", index)) begin
        flicker_rms[index] = value;
        return;
      end
    if (name == "period") period = value;
    else if (name == "full_scale") full_scale = value;
    else if (name == "band") band = value;
    else if (name == "idac_r") idac_r = value;
    else if (name == "input_r") input_r = value;
    else if (name == "cal_ratio") cal_ratio = value;
    else if (name == "cal_isolation") cal_isolation = value;
    else if (name == "loop_delay") loop_delay = value;
    else if (name == "asymmetry") asymmetry = value;
    else if (name == "ota1_gain") ota1_gain = value;
    else if (name == "ota1_gbw") ota1_gbw = value;
    else if (name == "ota1_compression") ota1_compression = value;
    else if (name == "ota1_range") ota1_range = value;
    else if (name == "ota2_gain") ota2_gain = value;
    else if (name == "k2") k2 = value;
    else if (name == "b1") b1 = value;
    else if (name == "b2") b2 = value;
    else if (name == "resonator") resonator = value;
    else if (name == "limit_level") limit_level = value;
    else if (name == "offset") offset = value;
    else if (name == "comparator_noise") comparator_noise = value;
    else if (name == "input_noise") input_noise = value;
    else if (name == "search_dither") search_dither = value;
    else if (name == "dac_white") dac_white = value;
    else begin
      $display("sadrctrim_model: unknown parameter %s", name);
      $fatal(1);
    end
  endtask

  // xorshift64* generator
  function automatic longint unsigned random_word();
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return state * 64'h2545F4914F6CDD1D;
  endfunction

  // uniform in (0, 1), then Box-Muller
  function automatic real uniform();
    longint unsigned word;
    word = random_word() >> 11;
    return (real'(word) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // one modulator period per rising edge
  always @(posedge clk) begin
    real alpha, decision, bit_now, rising, input_volts, dac_volts, white, gain, excess, next_v2, dac_error;

    // decide on the sampled integrator outputs
    decision = b1 * v1 + b2 * v2 + offset + comparator_noise * gaussian();
    bit_now = decision >= 0.0 ? 1.0 : -1.0;
    rising = (bit_now > previous) ? 1.0 : 0.0;

    // input: the tone and DC through the source resistance, or the calibration cell with the input switched off
    // input_noise is the in-band rms (an estimate from .noise), spread white up to half the clock rate.
    input_volts = full_scale * (dc_fs + amplitude * $sin(2.0 * PI * tone_hz * period * (real'(periods) + 0.5)));
    input_volts = input_volts * input_r / (input_r + source_ohm);
    white = input_noise * $sqrt(1.0 / (2.0 * band * period));
    if (cal)
      input_volts = cal_isolation * input_volts + full_scale * cal_ratio * idac_r / 0.4 + search_dither * $sqrt(1.0 / (2.0 * band * period)) * gaussian();
    input_volts = input_volts + white * gaussian();

    // second integrator takes v1 during phase 2, OTA2 leaks through its finite gain
    next_v2 = (v2 * (1.0 + 1.0 / ota2_gain) + k2 * v1) / (1.0 + (1.0 + k2) / ota2_gain);
    v2 = next_v2;

    // move Idac R by the DAC current's noise, which the bit multiplies
    // dac_white is the density at the input, so one period's mean has the variance dac_white^2 / (2 T).
    dac_error = dac_white * $sqrt(1.0 / (2.0 * period)) * gaussian();
    for (int index = 0; index < SECTIONS; index++)
      if (flicker_rms[index] > 0.0) begin
        flicker[index] = flicker_pole[index] * flicker[index]
                       + flicker_rms[index] * $sqrt(1.0 - flicker_pole[index] * flicker_pole[index]) * gaussian();
        dac_error = dac_error + flicker[index];
      end

    // NRZ DAC: the sampling-to-DAC delay and OTA1's settling keep the old bit for part of the period
    excess = loop_delay + 1.0 / (2.0 * PI * ota1_gbw * period);
    dac_volts = (full_scale * idac_r / 0.4 + dac_error) * ((1.0 - excess) * bit_now + excess * previous + asymmetry * rising);

    // first integrator: alpha = T / (R C(code)), leaking through OTA1's gain at the present swing
    alpha = period / tau[code];
    gain = ota1_gain / (1.0 + ota1_compression * v1 * v1);
    v1 = v1 + alpha * (input_volts - dac_volts - resonator * v2) - alpha * v1 / gain;

    // limit in calibration mode, OTA1's own range always
    if (cal && (v1 > limit_level || v1 < -limit_level)) begin
      v1 = v1 > 0.0 ? limit_level : -limit_level;
      limit_count = limit_count + 1;
    end
    if (v1 > ota1_range || v1 < -ota1_range) begin
      v1 = v1 > 0.0 ? ota1_range : -ota1_range;
      clip_count = clip_count + 1;
    end

    if ((v1 > 0.0 ? v1 : -v1) > v1_peak) v1_peak = v1 > 0.0 ? v1 : -v1;
    if ((v2 > 0.0 ? v2 : -v2) > v2_peak) v2_peak = v2 > 0.0 ? v2 : -v2;
    previous = bit_now;
    periods = periods + 1;
    bit_out <= bit_now > 0.0;
  end

endmodule
