`timescale 1ns/1ps

module clads_reset_tb;

  localparam int RUNS = 3;

  // three power-ups: 100 MHz from a low clock, 100 MHz from a high clock, 10 MHz
  real        period_ns [RUNS] = '{10.0, 10.0, 100.0};
  logic       start_high [RUNS] = '{1'b0, 1'b1, 1'b0};

  logic [RUNS-1:0] CLK, REN, WEN, SLEEP;
  logic [5:0] A [RUNS];
  logic [3:0] D [RUNS];
  wire  [18:0] outputs [RUNS];
  logic [18:0] unknown [RUNS];
  integer reset_unknowns = 0;
  integer failures = 0;

  for (genvar run = 0; run < RUNS; run++) begin : power_up
    wire [3:0] RA, RA_N, WD;
    wire [1:0] CA;
    wire WL_EN, WR_EN, RD_EN, SLP, READY;

    clads_seq dut (
      .CLK(CLK[run]), .A(A[run]), .D(D[run]), .REN(REN[run]), .WEN(WEN[run]),
      .SLEEP(SLEEP[run]), .RA(RA), .RA_N(RA_N), .CA(CA), .WD(WD),
      .WL_EN(WL_EN), .WR_EN(WR_EN), .RD_EN(RD_EN), .SLP(SLP), .READY(READY)
    );

    assign outputs[run] = {RA, RA_N, CA, WD, WL_EN, WR_EN, RD_EN, SLP, READY};

    // CLOCK
    initial begin
      CLK[run] = start_high[run];
      forever begin
        #(period_ns[run] / 2.0);
        CLK[run] = ~CLK[run];
      end
    end

    // STIMULUS
    // SLEEP high from power-up for two cycles and two more, then a release in the low phase
    // and reads and writes on every edge. Inputs change 1 ns before each rising edge.
    initial begin
      real first_rise;
      SLEEP[run] = 1'b1;
      REN[run] = 1'b0;
      WEN[run] = 1'b0;
      A[run] = '0;
      D[run] = '0;
      unknown[run] = '0;
      first_rise = start_high[run] ? period_ns[run] : period_ns[run] / 2.0;
      #(first_rise + 2.0 * period_ns[run]);

      // reset sequence done: sample every 50 ps from here on
      fork
        forever begin
          unknown[run] = unknown[run] | unknown_bits(outputs[run]);
          #0.05;
        end
      join_none

      #(2.0 * period_ns[run] - 1.0);
      SLEEP[run] = 1'b0;
      for (int cycle = 0; cycle < 8; cycle++) begin
        #(period_ns[run]);
        REN[run] = cycle[0];
        WEN[run] = cycle[1];
        A[run] = 6'(cycle * 9);
        D[run] = 4'(cycle);
      end
      #(period_ns[run]);
      if (SLP !== 1'b0 || READY !== 1'b1) begin
        failures = failures + 1;
        $display("RESET ERROR in run %0d: SLP %b, READY %b after the release", run, SLP, READY);
      end
    end
  end

  function automatic logic [18:0] unknown_bits(input logic [18:0] value);
    for (int bit_index = 0; bit_index < 19; bit_index++)
      unknown_bits[bit_index] = $isunknown(value[bit_index]);
  endfunction

  initial begin
    #2000.0;
    for (int run = 0; run < RUNS; run++) begin
      for (int bit_index = 0; bit_index < 19; bit_index++)
        reset_unknowns = reset_unknowns + unknown[run][bit_index];
      if (unknown[run] != 0)
        $display("RESET ERROR in run %0d: unknown outputs %b (RA RA_N CA WD WL_EN WR_EN RD_EN SLP READY)",
                 run, unknown[run]);
    end
    $display("RESULT failures=%0d unknowns=%0d", failures, reset_unknowns);
    $finish;
  end

endmodule
