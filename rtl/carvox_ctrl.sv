// Carvox conversion controller.
// A two-bit Gray state, one flop on each clock edge, splits every sample period into four one-hot
// quarters of half a clock period each, and the decision of the two comparators is registered at the
// Q4/Q1 edge into the output code, the DWA pointer and the DAC polarities. valid is high through the
// Q1 and Q2 that follow that edge, while code holds the decision. After rst_n is released the
// quarters run at once while the reset line stays high for RESET_PERIODS sample periods, so the
// common-mode feedback keeps refreshing while the integrators are cleared.
`timescale 1ns / 1ps

module carvox_ctrl #(
    parameter int RESET_PERIODS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmphi,
    input  logic       cmplo,
    output logic [3:0] q,
    output logic [1:0] dacpol,
    output logic       reset,
    output logic [1:0] code,
    output logic       valid
);

  // Quarter state
  // Gray sequence {rise, fall}: 10 Q1, 11 Q2, 01 Q3, 00 Q4. One bit moves at each edge, so the
  // decoded quarters cannot glitch.
  logic rise_bit, fall_bit, running;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_bit <= 1'b0;
      running  <= 1'b0;
    end else begin
      rise_bit <= ~fall_bit;
      running  <= 1'b1;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) fall_bit <= 1'b0;
    else fall_bit <= rise_bit;
  end

  // All quarters stay low until the first rising edge after reset, so no switch closes before the
  // supplies are up.
  assign q[0] = running & rise_bit & ~fall_bit;
  assign q[1] = running & rise_bit & fall_bit;
  assign q[2] = running & ~rise_bit & fall_bit;
  assign q[3] = running & ~rise_bit & ~fall_bit;

  // Reset stretch
  // Counted at the Q4/Q1 edge, which is the rising edge that takes the state from 00 to 10.
  logic period_edge;
  logic [$clog2(RESET_PERIODS + 1) - 1:0] reset_count;

  assign period_edge = ~rise_bit & ~fall_bit & running;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_count <= '0;
    else if (period_edge && reset_count != RESET_PERIODS[$bits(reset_count) - 1:0])
      reset_count <= reset_count + 1'b1;
  end

  assign reset = (reset_count != RESET_PERIODS[$bits(reset_count) - 1:0]);

  // Decision, DWA and DAC polarity
  // dacpol[k] high sends element k to +FS. A zero code uses one element at each polarity and the
  // pointer picks which one is positive, then moves on; a full-scale code uses both and leaves it.
  logic pointer;
  logic [1:0] level;

  always_comb begin
    if (cmphi && cmplo) level = 2'b01;
    else if (!cmphi && !cmplo) level = 2'b11;
    else level = 2'b00;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= 1'b0;
      dacpol  <= 2'b01;
      code    <= 2'b00;
      valid   <= 1'b0;
    end else if (reset) begin
      pointer <= 1'b0;
      dacpol  <= 2'b01;
      code    <= 2'b00;
      valid   <= 1'b0;
    end else if (period_edge) begin
      code  <= level;
      valid <= 1'b1;
      case (level)
        2'b01: dacpol <= 2'b11;
        2'b11: dacpol <= 2'b00;
        default: begin
          dacpol  <= pointer ? 2'b10 : 2'b01;
          pointer <= ~pointer;
        end
      endcase
    end else begin
      valid <= 1'b0;
    end
  end

endmodule
