// Carvox controller in closed loop with the real-number model, self-checking
`timescale 1ns / 1fs

module carvox_ctrl_tb;

  localparam real PERIOD = 1000.0 / 2.048;
  localparam real HALF = PERIOD / 2.0;
  localparam real SAMPLE_RATE = 1.0e9 / (2.0 * PERIOD);
  localparam real PI = 3.141592653589793;
  localparam int RESET_PERIODS = 8;

  // Stimulus
  localparam int DC_PERIODS = 4096;
  localparam real DC_INPUT = 0.3;
  localparam int TONE_PERIODS = 8192;
  localparam real TONE_AMPLITUDE = 0.5;
  localparam real TONE_HZ = 1100.0;

  // Closed-loop sanity
  localparam int SETTLE_CODES = 64;
  localparam real DC_TOLERANCE = 0.01;
  localparam int MIN_LEVEL_COUNT = 200;
  localparam int SHOWN = 20;

  logic clk;
  logic rst_n;
  real u;
  logic [3:0] q;
  logic [1:0] dacpol, code;
  logic reset, valid, cmphi, cmplo;

  carvox_ctrl dut (
      .clk(clk), .rst_n(rst_n), .cmphi(cmphi), .cmplo(cmplo), .q(q), .dacpol(dacpol),
      .reset(reset), .code(code), .valid(valid)
  );

  carvox_model loop (.q(q), .dacpol(dacpol), .reset(reset), .u(u), .cmphi(cmphi), .cmplo(cmplo));

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("%0.3f ns: %s", $realtime, message);
    if (failures == SHOWN) $display("further failures are counted, not shown");
  endtask

  // Reference
  // Every output is compared with it in the middle of each half period.
  bit running;
  int quarter;
  int period;
  bit pointer;
  logic [1:0] want_dacpol, want_code;
  bit want_valid;
  bit pulse_expected;
  int level;
  bit decided;
  bit tone;

  // Times at which outputs may move
  realtime clock_edge = -1.0, rising_edge = -1.0, period_edge = -1.0, reset_edge = 0.0;

  // Statistics of one segment, level counts over the whole run
  int pulses;
  int zero_positive[2];
  int level_count[3];
  int code_count;
  real code_sum;
  real y1_peak, y2_peak;

  function automatic bit at(input realtime moment);
    return moment >= 0.0 && $realtime - moment < 1.0e-6;
  endfunction

  function automatic bit want_reset();
    return !running || period < RESET_PERIODS;
  endfunction

  task automatic clear_reference();
    running = 0;
    quarter = 0;
    period = 0;
    pointer = 0;
    want_dacpol = 2'b01;
    want_code = 2'b00;
    want_valid = 0;
    pulse_expected = 0;
    decided = 0;
  endtask

  // Decision at the Q4/Q1 edge
  task automatic register(input logic high, input logic low, input bit was_reset);
    decided = 0;
    if (was_reset) begin
      want_dacpol = 2'b01;
      want_code = 2'b00;
      want_valid = 0;
      pointer = 0;
      return;
    end
    level = (high && low) ? 1 : (!high && !low) ? -1 : 0;
    decided = 1;
    want_code = level[1:0];
    want_valid = 1;
    case (level)
      1: want_dacpol = 2'b11;
      -1: want_dacpol = 2'b00;
      default: begin
        want_dacpol = pointer ? 2'b10 : 2'b01;
        pointer = ~pointer;
      end
    endcase
  endtask

  // Clock edge and the reference step
  task automatic clock_edge_step();
    logic high, low;
    bit was_reset;
    high = cmphi;
    low = cmplo;
    was_reset = want_reset();
    clk = ~clk;
    clock_edge = $realtime;
    if (clk) rising_edge = $realtime;
    if (!rst_n) return;

    if (clk && !running) begin
      running = 1;
      quarter = 0;
      period = 0;
      pulses = 0;
      pulse_expected = 0;
    end else if (running) begin
      quarter = (quarter + 1) % 4;
      if (quarter == 0) begin
        if (pulses != (pulse_expected ? 1 : 0))
          fail($sformatf("%0d valid pulses in period %0d, %0d expected", pulses, period,
                         pulse_expected ? 1 : 0));
        pulses = 0;
        period++;
        period_edge = $realtime;
        register(high, low, was_reset);
        pulse_expected = want_valid;
      end else if (quarter == 2) begin
        want_valid = 0;
      end
    end
  endtask

  task automatic check_outputs();
    logic [3:0] want_q;
    want_q = running ? 4'b0001 << quarter : 4'b0000;
    if (q !== want_q) fail($sformatf("q is %b, %b expected", q, want_q));
    if (reset !== want_reset()) fail($sformatf("reset is %b, %b expected", reset, want_reset()));
    if (dacpol !== want_dacpol) fail($sformatf("dacpol is %b, %b expected", dacpol, want_dacpol));
    if (code !== want_code) fail($sformatf("code is %b, %b expected", code, want_code));
    if (valid !== want_valid) fail($sformatf("valid is %b, %b expected", valid, want_valid));
  endtask

  // What the decision of the period that just started did, seen on the outputs
  task automatic count_decision();
    if (!decided) return;
    decided = 0;
    level_count[level + 1]++;
    if (level == 0 && dacpol != 2'b11 && dacpol != 2'b00) zero_positive[dacpol[1]]++;
    if (valid === 1'b1 && period > RESET_PERIODS + SETTLE_CODES) begin
      code_sum += (code == 2'b01) ? 1.0 : (code == 2'b11) ? -1.0 : 0.0;
      code_count++;
    end
  endtask

  task automatic drive_input();
    if (tone) u = TONE_AMPLITUDE * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
    else u = DC_INPUT;
  endtask

  // One half period: the edge, the checks in the middle, and a change of rst_n at three quarters
  task automatic half_period(input logic next_rst_n);
    clock_edge_step();
    #(HALF / 2.0);
    drive_input();
    check_outputs();
    if (running && quarter == 0) count_decision();
    if (loop.y1 > y1_peak) y1_peak = loop.y1;
    if (-loop.y1 > y1_peak) y1_peak = -loop.y1;
    if (loop.y2 > y2_peak) y2_peak = loop.y2;
    if (-loop.y2 > y2_peak) y2_peak = -loop.y2;
    #(HALF / 4.0);
    if (next_rst_n !== rst_n) begin
      rst_n = next_rst_n;
      if (!rst_n) begin
        reset_edge = $realtime;
        clear_reference();
      end
      #1.0;
      check_outputs();
      #(HALF / 4.0 - 1.0);
    end else begin
      #(HALF / 4.0);
    end
  endtask

  // A segment starts with rst_n low for four half periods and releases it while clk is high, so
  // that a falling edge comes before the first rising one.
  task automatic segment(input int periods, input string name);
    int half_periods;
    zero_positive = '{0, 0};
    code_count = 0;
    code_sum = 0.0;
    y1_peak = 0.0;
    y2_peak = 0.0;
    half_period(1'b0);
    for (half_periods = 0; half_periods < 3 || clk; half_periods++) half_period(1'b0);
    half_period(1'b1);
    while (period < RESET_PERIODS + periods) half_period(1'b1);

    $display("%s: zero codes put element 0 positive %0d times and element 1 %0d times", name,
             zero_positive[0], zero_positive[1]);
    $display("%s: integrator peaks %0.3f and %0.3f FS", name, y1_peak, y2_peak);
    if (zero_positive[0] - zero_positive[1] > 1 || zero_positive[1] - zero_positive[0] > 1)
      fail($sformatf("%s: DAC elements unbalanced over the zero codes", name));
  endtask

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    u = 0.0;
    tone = 0;
    level_count = '{0, 0, 0};
    clear_reference();
    #(HALF);

    segment(DC_PERIODS, "dc");
    $display("dc: mean code %0.5f over %0d codes, input %0.5f FS", code_sum / code_count, code_count,
             DC_INPUT);
    if (code_count == 0 || code_sum / code_count - DC_INPUT > DC_TOLERANCE ||
        DC_INPUT - code_sum / code_count > DC_TOLERANCE)
      fail("dc: the mean code does not follow the input");

    tone = 1;
    segment(TONE_PERIODS, "tone");

    $display("decisions -1, 0 and +1 seen %0d, %0d and %0d times", level_count[0], level_count[1],
             level_count[2]);
    for (int index = 0; index < 3; index++)
      if (level_count[index] < MIN_LEVEL_COUNT)
        fail($sformatf("decision %0d seen only %0d times", index - 1, level_count[index]));

    $display("failures = %0d", failures);
    $finish;
  end

  // Outputs that move away from their edges
  always @(q)
    if (!at(clock_edge) && !at(reset_edge)) fail($sformatf("q moved to %b between clock edges", q));

  always @(valid)
    if (!at(rising_edge) && !at(reset_edge)) fail("valid moved away from a rising clock edge");

  always @(dacpol or code or reset)
    if (!at(period_edge) && !at(reset_edge)) fail("dacpol, code or reset moved away from a Q4/Q1 edge");

  always @(posedge valid) pulses++;

endmodule
