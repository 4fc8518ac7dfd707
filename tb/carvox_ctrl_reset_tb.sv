// Carvox controller reset test: no output bit may be x or z once rst_n is asserted
`timescale 1ns / 1fs

module carvox_ctrl_reset_tb;

  localparam real PERIOD = 1000.0 / 2.048;
  localparam real HALF = PERIOD / 2.0;
  localparam int RESET_HALF_PERIODS = 6;
  localparam int RUN_PERIODS = 64;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic cmphi, cmplo;
  logic [3:0] q;
  logic [1:0] dacpol, code;
  logic reset, valid;

  carvox_ctrl dut (
      .clk(clk), .rst_n(rst_n), .cmphi(cmphi), .cmplo(cmplo), .q(q), .dacpol(dacpol),
      .reset(reset), .code(code), .valid(valid)
  );

  always #(HALF) clk = ~clk;

  int unknown = 0;
  int checks = 0;

  // The reduction of a port is x when any of its bits is x or z.
  task automatic check_port(input string name, input logic parity, input string value);
    if (parity === 1'bx) begin
      unknown++;
      if (unknown <= SHOWN) $display("%0.3f ns: %s is %s", $realtime, name, value);
    end
  endtask

  task automatic check_outputs();
    checks++;
    check_port("q", ^q, $sformatf("%b", q));
    check_port("dacpol", ^dacpol, $sformatf("%b", dacpol));
    check_port("reset", ^reset, $sformatf("%b", reset));
    check_port("code", ^code, $sformatf("%b", code));
    check_port("valid", ^valid, $sformatf("%b", valid));
  endtask

  // Comparator decisions from a seeded sequence, changing at each falling edge as the strobe does
  logic [15:0] lfsr = 16'hace1;
  bit decisions_known = 0;

  always @(negedge clk)
    if (decisions_known) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      cmphi = lfsr[0] & lfsr[1];
      cmplo = lfsr[0] | lfsr[1];
    end

  // Checks in the middle of each half period, from the first half edge after t0
  task automatic check_half_periods(input int count);
    repeat (count) begin
      @(clk);
      #(HALF / 2.0);
      check_outputs();
    end
  endtask

  task automatic assert_and_release();
    #(HALF / 3.0);
    rst_n = 1'b0;
    decisions_known = 0;
    cmphi = 1'bx;
    cmplo = 1'bx;
    #1.0;
    check_outputs();
    check_half_periods(RESET_HALF_PERIODS);
    #(HALF / 4.0);
    rst_n = 1'b1;
    decisions_known = 1;
    #1.0;
    check_outputs();
    check_half_periods(4 * RUN_PERIODS);
  endtask

  initial begin
    rst_n = 1'bx;
    cmphi = 1'bx;
    cmplo = 1'bx;
    #(2.3 * PERIOD);

    // From power-up, then again while the quarters run
    assert_and_release();
    assert_and_release();

    if (checks != 2 * (2 + RESET_HALF_PERIODS + 4 * RUN_PERIODS))
      $fatal(1, "reset test made %0d checks", checks);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
