// Carvox loop model.
// The model steps the charge equations of both integrators once a sample, at the ends of their holds,
// and decides at the strobe, so it follows the controller's quarters and DAC polarities like the
// circuit does. Finite gain, offset and incomplete settling enter through the charge left on the OTA
// input, and kT/C, OTA thermal and OTA flicker noise are drawn from fixed seeds, each on its own switch.
// Voltages inside are differential; u, y1, y2 and x are in FS, the differential DAC level.
`timescale 1ns / 1ps

// Full scale over VDDA comes from benches/full_scale.inc, which the Makefile and the benches pass in
// as a define, so that the model and the transistor benches never hold two values.
`ifndef CARVOX_FULL_SCALE
`define CARVOX_FULL_SCALE 0.0
`endif

module carvox_model (
    input  logic [3:0] q,
    input  logic [1:0] dacpol,
    input  logic       reset,
    input  real        u,
    output logic       cmphi,
    output logic       cmplo
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;
  localparam int FLICKER_SECTIONS = 13;
  localparam int KTC = 0, THERMAL = 1, FLICKER = 2;

  // Block figures
  // Nominal values are the first-cut budgets; +parameters=FILE replaces any of them.
  real vdda = 1.8;
  real temperature = 27.0;
  real cs1 = 1.0e-12;
  real cd1 = 0.333e-12;
  real cd2 = 0.333e-12;
  real ch1 = 2.667e-12;
  real cs2 = 0.333e-12;
  real ch2 = 1.0e-12;
  real ca = 100e-15;
  real ca1 = 266.7e-15;
  real ca2 = 800e-15;
  real cp = 150e-15;
  real cin = 0.3e-12;
  real cin2 = 0.3e-12;
  real gain = 4000.0;
  real offset = 0.0;
  real settled1 = 1.0;
  real settled2 = 1.0;
  real threshold_high = 0.5;
  real threshold_low = -0.5;
  real white_density = 6.5e-16;
  real bandwidth1 = 3.8e6;
  real bandwidth2 = 9.3e6;
  real flicker_1k = 5.0e-15;

  // Noise switches and seed
  bit ktc_on, thermal_on, flicker_on;
  int unsigned seed = 1;

  // Loop state, in FS
  real y1 = 0.0, y2 = 0.0, x = 0.0;

  // Optional start state: both integrators are set at the strobe of period start_period, counted
  // from the first Q1 as the benches count them
  int start_period = -1, period = -1;
  real y1_start = 0.0, y2_start = 0.0;
  real sample_cs1 = 0.0, sample_ca = 0.0;
  real full_scale_per_vdda = `CARVOX_FULL_SCALE;
  real full_scale;

  // Noise state
  longint unsigned stream[3];
  real ktc_sigma, thermal1_sigma, thermal2_sigma;
  real flicker_pole[FLICKER_SECTIONS], flicker_value[FLICKER_SECTIONS];
  real flicker_sigma;
  real ktc_sample = 0.0, flicker_now = 0.0;

  // Each source's sample of the last first hold, referred to the input in FS, for the noise report
  real input_ktc = 0.0, input_thermal = 0.0, input_flicker = 0.0;

  // Parameter file
  // One "name = value" a line; '#' starts a comment line. An unknown name stops the run, so that a
  // misspelt figure cannot fall back to its nominal value unseen.
  function automatic void read_parameters(input string path);
    int fd, count;
    string line, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "carvox_model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s = %f", name, value);
      if (count != 2) $fatal(1, "carvox_model: %s: cannot read line '%s'", path, line);
      set_parameter(name, value);
    end
    $fclose(fd);
  endfunction

  function automatic void set_parameter(input string name, input real value);
    if (name == "vdda") vdda = value;
    else if (name == "temperature") temperature = value;
    else if (name == "cs1") cs1 = value;
    else if (name == "cd1") cd1 = value;
    else if (name == "cd2") cd2 = value;
    else if (name == "ch1") ch1 = value;
    else if (name == "cs2") cs2 = value;
    else if (name == "ch2") ch2 = value;
    else if (name == "ca") ca = value;
    else if (name == "ca1") ca1 = value;
    else if (name == "ca2") ca2 = value;
    else if (name == "cp") cp = value;
    else if (name == "cin") cin = value;
    else if (name == "cin2") cin2 = value;
    else if (name == "gain") gain = value;
    else if (name == "offset") offset = value;
    else if (name == "settled1") settled1 = value;
    else if (name == "settled2") settled2 = value;
    else if (name == "threshold_high") threshold_high = value;
    else if (name == "threshold_low") threshold_low = value;
    else if (name == "white_density") white_density = value;
    else if (name == "bandwidth1") bandwidth1 = value;
    else if (name == "bandwidth2") bandwidth2 = value;
    else if (name == "flicker_1k") flicker_1k = value;
    else $fatal(1, "carvox_model: unknown parameter '%s'", name);
  endfunction

  // Gaussian samples
  // xorshift64* gives the uniforms and Box-Muller turns them into unit normals. Each noise source
  // has a stream of its own, so switching one off leaves the others' samples as they were.
  function automatic real uniform(input int source);
    longint unsigned state;
    state = stream[source];
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    stream[source] = state;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal(input int source);
    real first, second;
    first = uniform(source);
    second = uniform(source);
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  initial begin
    string path, noise;
    real kelvin, ratio, sample_rate;

    if ($value$plusargs("parameters=%s", path)) read_parameters(path);
    if (!$value$plusargs("noise=%s", noise)) noise = "none";
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("start_period=%d", start_period)) begin
      if (!$value$plusargs("y1_start=%f", y1_start) || !$value$plusargs("y2_start=%f", y2_start))
        $fatal(1, "carvox_model: +start_period needs +y1_start and +y2_start");
    end
    if (noise == "all") {ktc_on, thermal_on, flicker_on} = 3'b111;
    else if (noise == "ktc") ktc_on = 1'b1;
    else if (noise == "thermal") thermal_on = 1'b1;
    else if (noise == "flicker") flicker_on = 1'b1;
    else if (noise != "none")
      $fatal(1, "carvox_model: +noise=%s is not one of none, all, ktc, thermal, flicker", noise);
    if (cs1 <= 0.0 || ch1 <= 0.0 || cs2 <= 0.0 || ch2 <= 0.0 || ca <= 0.0 || gain <= 0.0 || vdda <= 0.0)
      $fatal(1, "carvox_model: capacitors, gain and vdda must be positive");

    if (full_scale_per_vdda <= 0.0)
      $fatal(1, "carvox_model: no full scale; build with -DCARVOX_FULL_SCALE=VALUE");
    full_scale = full_scale_per_vdda * vdda;
    kelvin = temperature + 273.15;
    sample_rate = 1.024e6;

    // kT/C of Cs1 and the DAC elements, both phases, both sides, referred to the input
    ktc_sigma = $sqrt(4.0 * BOLTZMANN * kelvin * (cs1 + cd1 + cd2)) / cs1;

    // OTA thermal noise sampled at the end of each hold: the white density over the closed loop's
    // noise bandwidth, pi/2 times its unity-gain frequency
    thermal1_sigma = $sqrt(PI / 2.0 * white_density * bandwidth1);
    thermal2_sigma = $sqrt(PI / 2.0 * white_density * bandwidth2);

    // 1/f noise from first-order sections two to a decade, 0.1 Hz to 100 kHz, of equal variance
    // K ln(r), whose Lorentzians sum to K/f
    ratio = $sqrt(10.0);
    flicker_sigma = $sqrt(flicker_1k * 1.0e3 * $ln(ratio));
    for (int k = 0; k < FLICKER_SECTIONS; k++) begin
      flicker_pole[k] = $exp(-2.0 * PI * 0.1 * (ratio ** k) / sample_rate);
      flicker_value[k] = 0.0;
    end

    stream[KTC] = 64'h9E3779B97F4A7C15 ^ (64'(seed) << 8);
    stream[THERMAL] = 64'hBF58476D1CE4E5B9 ^ (64'(seed) << 8);
    stream[FLICKER] = 64'h94D049BB133111EB ^ (64'(seed) << 8);
    cmphi = 1'b0;
    cmplo = 1'b1;
  end

  function automatic real flicker_step();
    real total = 0.0;
    for (int k = 0; k < FLICKER_SECTIONS; k++) begin
      flicker_value[k] = flicker_pole[k] * flicker_value[k]
                       + $sqrt(1.0 - flicker_pole[k] ** 2) * flicker_sigma * normal(FLICKER);
      total += flicker_value[k];
    end
    return total;
  endfunction

  always @(posedge q[0]) if (q[0] === 1'b1) period++;

  // Cs1 samples the input at the end of Q4
  // Noise is drawn only out of reset. Icarus also sees the quarters leave X as a falling edge, and
  // a draw there would shift every later sample.
  always @(negedge q[3]) begin
    sample_cs1 = u;
    if (reset === 1'b0) begin
      ktc_sample = ktc_on ? ktc_sigma * normal(KTC) : 0.0;
      flicker_now = flicker_on ? flicker_step() : 0.0;
    end
  end

  // First hold, Q1 and Q2
  // The charge of Cs1 less the DAC's reaches Ch1, and the OTA input ends the hold at the offset and
  // noise less y1/gain, so Cs1 + CD + Cin carry that much more; Ch1 holds (1 + 1/gain) y1 in charge.
  // Ca samples u here.
  always @(negedge q[1]) begin
    real node, hold, dac, thermal, error, settled_y1;
    if (reset) begin
      y1 = 0.0;
    end else begin
      node = cs1 + cd1 + cd2 + cin;
      hold = ch1 * (1.0 + 1.0 / gain);
      dac = (cd1 * (dacpol[0] ? 1.0 : -1.0) + cd2 * (dacpol[1] ? 1.0 : -1.0)) * vdda;
      thermal = thermal_on ? thermal1_sigma * normal(THERMAL) : 0.0;
      error = offset + flicker_now + thermal;
      settled_y1 = (hold * y1 * full_scale + cs1 * (sample_cs1 * full_scale + ktc_sample) - dac + node * error)
                 / (hold + node / gain);
      y1 = settled1 * settled_y1 / full_scale;
      input_ktc = ktc_sample / full_scale;
      input_thermal = node / cs1 * thermal / full_scale;
      input_flicker = node / cs1 * flicker_now / full_scale;
    end
    sample_ca = u;
  end

  // Second hold, Q3, and the strobe at its end
  // Cs2 tracked y1 through Q1 and Q2. The OTA output starts the hold at y1, so the part of the step
  // that has not settled is counted from there. The hold ends on the edge that strobes, so one block
  // takes both in that order. The thresholds were found through the input path in FS, so the adder's
  // own gain and Cp are in them.
  always @(posedge q[3]) begin
    real node, hold, error, settled_y2;
    if (reset) begin
      y2 = 0.0;
    end else begin
      node = cs2 + cin2;
      hold = ch2 * (1.0 + 1.0 / gain);
      error = offset + flicker_now + (thermal_on ? thermal2_sigma * normal(THERMAL) : 0.0);
      settled_y2 = (hold * y2 * full_scale + cs2 * y1 * full_scale * (1.0 + cin2 / (cs2 * gain)) + cs2 * error)
                 / (hold + node / gain);
      y2 = settled_y2 / full_scale - (1.0 - settled2) * (settled_y2 / full_scale - y1);
    end

    if (period == start_period) begin
      y1 = y1_start;
      y2 = y2_start;
    end

    x = sample_ca + (ca1 / ca) * y1 + (ca2 / ca) * y2;
    cmphi = x > threshold_high;
    cmplo = x > threshold_low;
  end

endmodule
