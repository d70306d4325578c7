`timescale 1ns/1ps

module clads_seq_tb;

  // PINS
  logic       CLK = 1'b0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  logic       REN = 1'b0;
  logic       WEN = 1'b0;
  logic       SLEEP = 1'b1;

  wire [3:0] RA, RA_N, WD, Q;
  wire [1:0] CA;
  wire       WL_EN, WR_EN, RD_EN, SLP, READY, VOK;

  clads_seq dut (
    .CLK(CLK), .A(A), .D(D), .REN(REN), .WEN(WEN), .SLEEP(SLEEP),
    .RA(RA), .RA_N(RA_N), .CA(CA), .WD(WD), .WL_EN(WL_EN), .WR_EN(WR_EN),
    .RD_EN(RD_EN), .SLP(SLP), .READY(READY)
  );

  clads_core_model core (
    .RA(RA), .RA_N(RA_N), .CA(CA), .WD(WD), .WL_EN(WL_EN), .WR_EN(WR_EN),
    .RD_EN(RD_EN), .SLP(SLP), .Q(Q), .VOK(VOK)
  );

  // SCOREBOARD
  logic [3:0] expected_memory [0:63];
  logic [3:0] expected_q = 4'bxxxx;
  logic       expected_slp = 1'b1;
  logic       expected_open = 1'b0;       // READY, and the next rising edge takes accesses
  logic       checking = 1'b0;
  logic       release_pending = 1'b0;
  integer     failures = 0;
  integer     cycles = 0;

  // figures of the last cycle, for the sweep
  logic       cycle_read, cycle_write, cycle_ready;

  // release window around a falling edge
  real        setup_ns = 0.3;
  real        hold_ns = 0.2;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 20)
      $display("BENCH ERROR at %0.3f ns: %s", $realtime, message);
  endtask

  always @(negedge SLEEP) expected_slp = 1'b0;

  // READY rises only at a falling edge that finds SLEEP low, never as a runt
  always @(posedge READY)
    if (checking && SLEEP !== 1'b0)
      fail("READY rose while SLEEP was high");

  // One clock cycle. Inputs change 1 ns before the rising edge. A release_ns at or above zero
  // drops SLEEP that long after the rising edge instead.
  task automatic cycle(input logic ren, input logic wen, input logic [5:0] address,
                       input logic [3:0] data, input logic sleep,
                       input real high_ns = 5.0, input real low_ns = 5.0,
                       input real release_ns = -1.0);
    logic expect_read, expect_write;
    integer reads, writes;

    REN = ren;
    WEN = wen;
    A = address;
    D = data;
    if (release_ns < 0.0 && !release_pending)
      SLEEP = sleep;
    #1.0;

    // rising edge
    if (checking && READY !== expected_open)
      fail($sformatf("READY %b before the rising edge, expected %b", READY, expected_open));
    expect_write = wen && expected_open;
    expect_read = ren && !wen && expected_open;
    cycle_ready = READY;
    reads = core.reads;
    writes = core.writes;
    CLK = 1'b1;
    cycles = cycles + 1;
    if (release_ns >= 0.0) begin
      release_pending = 1'b1;
      fork
        begin
          #(release_ns);
          SLEEP = 1'b0;
          release_pending = 1'b0;
        end
      join_none
    end

    #0.3;
    if (checking) begin
      if (WL_EN !== (expect_read || expect_write))
        fail($sformatf("WL_EN %b in the high phase", WL_EN));
      if (WR_EN !== expect_write)
        fail($sformatf("WR_EN %b in the high phase", WR_EN));
      if (RD_EN !== expect_read)
        fail($sformatf("RD_EN %b in the high phase", RD_EN));
      if (SLP !== expected_slp)
        fail($sformatf("SLP %b in the high phase, expected %b", SLP, expected_slp));
    end
    #(high_ns - 0.4);

    // access result
    cycle_read = (core.reads != reads);
    cycle_write = (core.writes != writes);
    if (checking) begin
      if (core.writes != writes + expect_write || core.reads != reads + expect_read)
        fail($sformatf("core saw %0d writes and %0d reads, expected %0d and %0d",
                       core.writes - writes, core.reads - reads, expect_write, expect_read));
      if (expect_write && (core.last_address !== address || core.last_data !== data))
        fail($sformatf("write of %h to %0d arrived as %h to %0d",
                       data, address, core.last_data, core.last_address));
      if (expect_read && core.last_address !== address)
        fail($sformatf("read of %0d arrived at %0d", address, core.last_address));
    end
    if (expect_write)
      expected_memory[address] = data;
    if (expect_read)
      expected_q = expected_memory[address];
    if (checking && Q !== expected_q)
      fail($sformatf("Q %h, expected %h", Q, expected_q));
    #0.1;

    // falling edge
    CLK = 1'b0;
    if (!expected_slp) begin
      expected_open = 1'b1;
      if (SLEEP) begin
        expected_slp = 1'b1;
        expected_open = 1'b0;
      end
    end

    #0.3;
    if (checking && (WL_EN !== 1'b0 || WR_EN !== 1'b0 || RD_EN !== 1'b0))
      fail("enable high in the low phase");
    if (checking && SLP !== expected_slp)
      fail($sformatf("SLP %b in the low phase, expected %b", SLP, expected_slp));
    #(low_ns - 1.3);
  endtask

  // The kit's flop models keep an unknown state through an unknown clock edge, where the RTL and
  // the silicon settle, so a run on the synthesised netlist starts with a short low SLEEP pulse.
  task automatic power_up();
    if ($test$plusargs("netlist")) begin
      SLEEP = 1'b0;
      #0.5;
    end
    SLEEP = 1'b1;
    #3.0;
    repeat (2) cycle(1'b0, 1'b0, '0, '0, 1'b1);
    expected_slp = 1'b1;
    expected_open = 1'b0;
    checking = 1'b1;
  endtask

  task automatic wake();
    cycle(1'b0, 1'b0, '0, '0, 1'b0);
    cycle(1'b0, 1'b0, '0, '0, 1'b0);
  endtask

  task automatic fill(input integer seed);
    for (int w = 0; w < 64; w++)
      cycle(1'b0, 1'b1, w[5:0], 4'((w * 7 + seed) & 15), 1'b0);
  endtask

  task automatic read_all();
    for (int w = 0; w < 64; w++)
      cycle(1'b1, 1'b0, w[5:0], 4'hx, 1'b0);
  endtask

  // TRAFFIC
  task automatic directed();
    power_up();
    wake();
    fill(3);
    read_all();

    // write w, read w, write w+4, read w+1
    for (int w = 0; w < 60; w += 5) begin
      cycle(1'b0, 1'b1, w[5:0], 4'(~w), 1'b0);
      cycle(1'b1, 1'b0, w[5:0], 4'(w), 1'b0);
      cycle(1'b0, 1'b1, 6'(w + 4), 4'(w), 1'b0);
      cycle(1'b1, 1'b0, 6'(w + 1), 4'(~w), 1'b0);
    end

    // both enables: a write
    cycle(1'b1, 1'b1, 6'd9, 4'h5, 1'b0);
    cycle(1'b1, 1'b0, 6'd9, 4'h0, 1'b0);

    // clock stopped high and low
    cycle(1'b0, 1'b1, 6'd10, 4'hA, 1'b0, 1000.0, 5.0);
    cycle(1'b1, 1'b0, 6'd10, 4'h0, 1'b0, 1000.0, 1000.0);
    cycle(1'b0, 1'b0, 6'd10, 4'h0, 1'b0, 4.5, 1000.0);
    cycle(1'b1, 1'b0, 6'd10, 4'h0, 1'b0, 4.5, 4.5);

    // sleep with a read on the entry edge, inputs toggling in sleep
    cycle(1'b1, 1'b0, 6'd11, 4'h0, 1'b1);
    for (int i = 0; i < 10; i++)
      cycle(1'(i), 1'(i >> 1), 6'(i * 5), 4'(i), 1'b1);

    // a release withdrawn within one high phase, outside the window: no wake, no READY
    fork
      begin
        #3.0 SLEEP = 1'b0;
        #1.5 SLEEP = 1'b1;
        #1.6 expected_slp = 1'b1;
      end
    join_none
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1);
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1);

    // release in the low phase; a write on every edge after it
    for (int i = 0; i < 4; i++)
      cycle(1'b0, 1'b1, 6'd12, 4'(i + 3), 1'b0);
    cycle(1'b1, 1'b0, 6'd12, 4'h0, 1'b0);

    // release in the high phase; a write on the first edge, then reads
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1);
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1);
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1, 5.0, 5.0, 2.0);
    cycle(1'b0, 1'b1, 6'd13, 4'h6, 1'b0);
    cycle(1'b1, 1'b0, 6'd13, 4'h0, 1'b0);
    for (int w = 0; w < 4; w++)
      cycle(1'b1, 1'b0, 6'(w), 4'h0, 1'b0);

    // the same with both enables on the first edge
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1);
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1);
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1, 5.0, 5.0, 4.5);
    cycle(1'b1, 1'b1, 6'd14, 4'hC, 1'b0);
    cycle(1'b1, 1'b0, 6'd14, 4'h0, 1'b0);

    // clock stopped in sleep, release while stopped
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1);
    cycle(1'b0, 1'b0, 6'd0, 4'h0, 1'b1, 5.0, 2000.0);
    cycle(1'b1, 1'b0, 6'd0, 4'h0, 1'b1, 2000.0, 5.0, 500.0);
    cycle(1'b1, 1'b0, 6'd1, 4'h0, 1'b0);
    cycle(1'b0, 1'b1, 6'd1, 4'h7, 1'b0);
    read_all();
  endtask

  task automatic random_traffic(input integer count);
    integer roll, seed;
    real high_ns, low_ns, release_ns;
    logic sleep;
    seed = 20260;
    roll = $urandom(seed);
    sleep = 1'b0;
    for (int i = 0; i < count; i++) begin
      roll = $urandom % 1000;
      high_ns = 4.5 + ($urandom % 40) * 0.1;
      low_ns = 4.5 + ($urandom % 40) * 0.1;
      if (roll < 5)
        high_ns = 200.0 + ($urandom % 100);
      else if (roll < 10)
        low_ns = 200.0 + ($urandom % 100);
      release_ns = -1.0;
      if (!sleep && roll >= 990)
        sleep = 1'b1;
      else if (sleep && roll < 300) begin
        sleep = 1'b0;
        // release either with the other inputs or inside the cycle, outside the window
        if ($urandom % 2)
          release_ns = 0.05 + ($urandom % 1000) * (high_ns + low_ns - 1.15) / 1000.0;
        if (release_ns > high_ns - setup_ns && release_ns < high_ns + hold_ns)
          release_ns = high_ns + hold_ns;
      end
      cycle(($urandom % 3) == 0, ($urandom % 3) == 0, 6'($urandom), 4'($urandom), sleep,
            high_ns, low_ns, release_ns);
    end
    SLEEP = 1'b0;
    wake();
    read_all();
  endtask

  // SLEEP RELEASE SWEEP
  // A release at least setup_ns before the falling edge opens the next rising edge, one at
  // least hold_ns after it the edge after that. A release inside the window may open either, but
  // READY must still tell the host which one it was.
  real    vok_lead_ns = 1.0e9;
  integer sweep_cases = 0;
  integer opened [1:2] = '{0, 0};

  // A read shows only if the word differs from the Q that it replaces.
  function automatic integer differing_word(input integer start);
    for (int offset = 0; offset < 64; offset++)
      if (expected_memory[(start + offset) % 64] !== expected_q)
        return (start + offset) % 64;
    return start % 64;
  endfunction

  task automatic sweep();
    integer first, earliest, latest, address;
    real release_ns;
    logic [3:0] data, q_before, word_before;
    logic took_effect, no_effect;
    string outcome;
    power_up();
    wake();
    fill(5);
    for (int delay = 1; delay <= 4; delay++) begin
      core.vok_delay_ns = delay;
      for (int step = 0; step < 200; step++) begin
        release_ns = 0.025 + step * 0.05;
        earliest = (release_ns < 5.0 + hold_ns) ? 1 : 2;
        latest = (release_ns <= 5.0 - setup_ns) ? 1 : 2;

        // probe 0 reads, probe 1 writes, probe 2 asks for both and must write
        for (int probe = 0; probe < 3; probe++) begin
          cycle(1'b0, 1'b0, '0, '0, 1'b1);
          cycle(1'b0, 1'b0, '0, '0, 1'b1);
          cycle(1'b0, 1'b0, '0, '0, 1'b1, 5.0, 5.0, release_ns);

          first = 0;
          for (int index = 1; index <= 4; index++) begin
            address = (probe == 0) ? differing_word(step + index) : (step + probe + index) % 64;
            data = ~expected_memory[address];
            q_before = Q;
            word_before = core.memory[address];
            cycle(probe != 1, probe != 0, 6'(address), data, 1'b0);

            if (probe == 0) begin
              took_effect = cycle_read && !cycle_write && Q === word_before;
              no_effect = !cycle_read && !cycle_write && Q === q_before;
            end else begin
              took_effect = cycle_write && !cycle_read && core.memory[address] === data
                            && Q === q_before;
              no_effect = !cycle_read && !cycle_write && core.memory[address] === word_before
                          && Q === q_before;
            end

            outcome = "refused";
            if (took_effect)
              outcome = "took";
            if (!took_effect && !no_effect)
              fail($sformatf("probe %0d: edge %0d neither took nor refused the access (read %b, write %b), release at %0.3f ns",
                             probe, index, cycle_read, cycle_write, release_ns));
            else if (cycle_ready !== took_effect)
              fail($sformatf("probe %0d: READY %b at edge %0d, which %s the access, release at %0.3f ns",
                             probe, cycle_ready, index, outcome, release_ns));
            if (took_effect && first == 0)
              first = index;
            else if (!took_effect && first != 0)
              fail($sformatf("probe %0d: edge %0d refused after edge %0d, release at %0.3f ns",
                             probe, index, first, release_ns));
            if (took_effect && core.last_start - core.vok_rise < vok_lead_ns)
              vok_lead_ns = core.last_start - core.vok_rise;
          end

          if (first < earliest || first > latest)
            fail($sformatf("probe %0d: first open edge %0d after a release at %0.3f ns",
                           probe, first, release_ns));
          else
            opened[first] = opened[first] + 1;
          sweep_cases = sweep_cases + 1;
        end
      end
    end
    $display("sweep: %0d cases, %0d opened on the first edge and %0d on the second, smallest VOK lead %0.3f ns",
             sweep_cases, opened[1], opened[2], vok_lead_ns);
  endtask

  // RUN
  initial begin
    if ($test$plusargs("sweep"))
      sweep();
    else begin
      directed();
      random_traffic(20000);
    end
    #20.0;
    $display("cycles = %0d, reads = %0d, writes = %0d", cycles, core.reads, core.writes);
    $display("RESULT failures=%0d", failures + core.errors);
    $finish;
  end

endmodule
