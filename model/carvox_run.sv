// Carvox model run: the controller and the loop model on a DC input or a tone, with code files.
`timescale 1ns / 1fs

module carvox_run;

  localparam real HALF_CLOCK = 244.140625;
  localparam real FIRST_EDGE = 96.875 + 1.0;
  localparam real RELEASE = 2001.0;
  localparam real RAMP = 2000.0;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0, rst_n = 1'b0;
  logic [3:0] q;
  logic [1:0] dacpol, code;
  logic reset, valid, cmphi, cmplo;
  real u = 0.0;

  real amplitude = 0.0, frequency = 0.0, level = 0.0;
  int samples = 0, written = 0;
  real peak1 = 0.0, peak2 = 0.0;
  int codes_file = 0, table_file = 0, loop_file = 0, noise_file = 0;
  string path;

  carvox_ctrl controller (
      .clk(clk), .rst_n(rst_n), .cmphi(cmphi), .cmplo(cmplo),
      .q(q), .dacpol(dacpol), .reset(reset), .code(code), .valid(valid));

  carvox_model loop (
      .q(q), .dacpol(dacpol), .reset(reset), .u(u), .cmphi(cmphi), .cmplo(cmplo));

  // Stimulus and files
  initial begin
    if (!$value$plusargs("samples=%d", samples) || samples <= 0)
      $fatal(1, "carvox_run: +samples=N (N > 0) is required");
    void'($value$plusargs("dc=%f", level));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    if ($value$plusargs("codes=%s", path)) codes_file = open(path);
    if ($value$plusargs("table=%s", path)) begin
      table_file = open(path);
      $fdisplay(table_file, "time v(vdda) v(q1) v(valid) v(code1) v(code0) v(vin)");
    end
    if ($value$plusargs("loop=%s", path)) begin
      loop_file = open(path);
      $fdisplay(loop_file, "time v(vdda) v(strobe) sum threshold integrator1");
    end
    if ($value$plusargs("noise_trace=%s", path)) begin
      noise_file = open(path);
      $fdisplay(noise_file, "ktc thermal flicker");
    end
    if (codes_file == 0 && table_file == 0)
      $fatal(1, "carvox_run: no output; give +codes=FILE or +table=FILE");
  end

  function automatic int open(input string name);
    int fd = $fopen(name, "w");
    if (fd == 0) $fatal(1, "carvox_run: cannot write %s", name);
    return fd;
  endfunction

  // Clock and reset as the transistor benches drive them
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = ~clk;
      #(HALF_CLOCK);
    end
  end

  initial begin
    #(RELEASE);
    rst_n = 1'b1;
  end

  // The input takes its value at each clock edge 1 ps ahead of the edge, so that no quarter change
  // that samples it races the update
  function automatic real input_at(input real now);
    return level + amplitude * $sin(2.0 * PI * frequency * now * 1.0e-9);
  endfunction

  initial begin
    u = input_at(FIRST_EDGE);
    #(FIRST_EDGE + 0.5 * HALF_CLOCK);
    forever begin
      #(0.5 * HALF_CLOCK - 0.001);
      u = input_at($realtime + 0.001);
      #(0.5 * HALF_CLOCK + 0.001);
    end
  end

  function automatic real supply(input real now);
    return loop.vdda * (now >= RAMP ? 1.0 : now / RAMP);
  endfunction

  // Codes, one a sample after reset
  always @(negedge clk) begin
    if (valid) begin
      if (codes_file != 0) $fdisplay(codes_file, "%0d", $signed(code));
      if (noise_file != 0)
        $fdisplay(noise_file, "%.9e %.9e %.9e", loop.input_ktc, loop.input_thermal, loop.input_flicker);
      written++;
      if (written == samples) begin
        $display("integrator1_peak_fs = %.6g", peak1);
        $display("integrator2_peak_fs = %.6g", peak2);
        if (codes_file != 0) $fclose(codes_file);
        if (table_file != 0) $fclose(table_file);
        if (loop_file != 0) $fclose(loop_file);
        if (noise_file != 0) $fclose(noise_file);
        $finish;
      end
    end
  end

  // Integrator peaks after the 32 start-up periods, taken at the strobe
  always @(posedge q[3]) begin
    #0.001;
    if (!reset && written >= 32) begin
      if ((loop.y1 < 0 ? -loop.y1 : loop.y1) > peak1) peak1 = loop.y1 < 0 ? -loop.y1 : loop.y1;
      if ((loop.y2 < 0 ? -loop.y2 : loop.y2) > peak2) peak2 = loop.y2 < 0 ? -loop.y2 : loop.y2;
    end
  end

  // Tables in the transistor benches' format, for the same measurement scripts
  initial begin
    #1;
    if (table_file != 0) forever begin
      $fdisplay(table_file, "%.6e %.6g %0d %0d %0d %0d %.9e", $realtime * 1.0e-9, supply($realtime),
                q[0] === 1'b1, valid === 1'b1, code[1] === 1'b1, code[0] === 1'b1,
                u * loop.full_scale_per_vdda * supply($realtime));
      #4;
    end
  end

  // Loop table: the Ch1 state and the sum at the node against the mean threshold, written at the
  // strobe with a row 10 ns before it, so that the sum read just before the strobe is this period's
  function automatic void loop_row(input real at, input logic strobe);
    real node_gain, node_scale;
    node_gain = loop.ca / (loop.ca + loop.ca1 + loop.ca2 + loop.cp);
    node_scale = node_gain * loop.full_scale_per_vdda * supply($realtime);
    $fdisplay(loop_file, "%.9e %.6g %.6g %.9e %.9e %.9e", at * 1.0e-9, supply($realtime),
              strobe ? supply($realtime) : 0.0, loop.x * node_scale,
              0.5 * (loop.threshold_high - loop.threshold_low) * node_scale,
              loop.y1 * loop.full_scale);
  endfunction

  always @(posedge q[3]) begin
    #0.001;
    if (loop_file != 0) begin
      loop_row($realtime - 10.0, 1'b0);
      loop_row($realtime, 1'b1);
    end
  end

endmodule
