`timescale 1ns/1ps

module clads_core_model (
  input  logic [3:0] RA,
  input  logic [3:0] RA_N,
  input  logic [1:0] CA,
  input  logic [3:0] WD,
  input  logic       WL_EN,
  input  logic       WR_EN,
  input  logic       RD_EN,
  input  logic       SLP,
  output logic [3:0] Q,
  output logic       VOK
);

  // CORE TIMING
  // Address sampled after the registers' clk-to-q, read data at the replica event, write done at
  // the end of the self-timed pulse. The write end is the slow-corner estimate of 2.8 ns.
  real address_ns = 0.6;
  real register_window_ns = 0.6;
  real read_ns = 2.0;
  real write_ns = 2.8;
  real vok_delay_ns = 2.0;

  logic [3:0] memory [0:63];
  integer errors = 0;
  integer reads = 0;
  integer writes = 0;

  // last access, read by the testbench
  integer last_kind = 0;          // 0 none, 1 read, 2 write
  logic [5:0] last_address;
  logic [3:0] last_data;
  realtime last_start = -1.0;

  realtime wl_rise = -100.0;
  realtime wr_rise = -100.0;
  realtime vok_rise = -100.0;
  logic write_active = 1'b0;
  logic read_active = 1'b0;
  integer access_id = 0;

  task automatic flag(input string message);
    errors = errors + 1;
    if (errors <= 20)
      $display("CORE ERROR at %0.3f ns: %s", $realtime, message);
  endtask

  // VOK
  // Releases are counted so that a sleep entered and left again inside the delay cannot let the
  // earlier release raise VOK too soon.
  integer release_count = 0;

  initial VOK = 1'b0;

  always @(SLP) begin
    release_count = release_count + 1;
    if (SLP !== 1'b0)
      VOK = 1'b0;
    else
      raise_vok(release_count);
  end

  task automatic raise_vok(input integer count);
    fork
      begin
        #(vok_delay_ns);
        if (SLP === 1'b0 && count == release_count) begin
          VOK = 1'b1;
          vok_rise = $realtime;
        end
      end
    join_none
  endtask

  // ACCESS
  always @(posedge WL_EN) begin
    wl_rise = $realtime;
    if (WL_EN === 1'b1)
      start_access();
  end

  always @(posedge WR_EN) wr_rise = $realtime;

  task automatic start_access();
    integer id;
    logic [5:0] address;
    logic [3:0] data;
    logic is_write, is_read, clamped;
    id = access_id + 1;
    access_id = id;
    clamped = 1'b1;
    if (VOK !== 1'b1)
      flag("access while VOK is low");
    else if ($realtime - vok_rise < 1.0)
      flag("VOK less than 1 ns ahead of an access");
    else
      clamped = 1'b0;
    if (SLP !== 1'b0)
      flag("access while SLP is high");
    if (write_active || read_active)
      flag("access starts before the previous one ended");
    fork
      begin
        #0.1;
        is_write = (WR_EN === 1'b1);
        is_read = (RD_EN === 1'b1);
        if (is_write && is_read)
          flag("WR_EN and RD_EN both high");
        if (!is_write && !is_read)
          flag("WL_EN without WR_EN or RD_EN");
        write_active = is_write;
        read_active = is_read;
        #(address_ns - 0.1);
        address = {RA, CA};
        data = WD;
        if ($isunknown(address) || (is_write && $isunknown(data)))
          flag("unknown address or data at an access");
        if (RA_N !== ~RA)
          flag("RA_N is not the complement of RA at an access");
        // The first edge after a wake writes as any other, but its refresh and pulse, like a read,
        // need the clamps released. An access without a 1 ns VOK lead leaves the word or Q unknown.
        if (is_write) begin
          #(write_ns - address_ns);
          if (clamped) begin
            if (!$isunknown(address))
              memory[address] = 4'bxxxx;
          end else if (WL_EN !== 1'b1 || WR_EN !== 1'b1 || SLP !== 1'b0) begin
            flag("write cut short");
            if (!$isunknown(address))
              memory[address] = 4'bxxxx;
          end else if (data !== WD || address !== {RA, CA}) begin
            flag("address or data changed during a write");
            if (!$isunknown(address))
              memory[address] = 4'bxxxx;
          end else begin
            memory[address] = data;
          end
          writes = writes + 1;
          last_kind = 2;
          last_address = address;
          last_data = data;
          last_start = wl_rise;
          write_active = 1'b0;
        end else if (is_read) begin
          #(read_ns - address_ns);
          if (clamped) begin
            Q = 4'bxxxx;
          end else if (WL_EN !== 1'b1 || RD_EN !== 1'b1 || SLP !== 1'b0) begin
            flag("read cut short");
            Q = 4'bxxxx;
          end else if (address !== {RA, CA}) begin
            flag("address changed during a read");
            Q = 4'bxxxx;
          end else begin
            Q = memory[address];
          end
          reads = reads + 1;
          last_kind = 1;
          last_address = address;
          last_data = Q;
          last_start = wl_rise;
          read_active = 1'b0;
        end
      end
    join_none
  endtask

  // ENABLE PHASES
  always @(WR_EN or RD_EN) begin
    if (WR_EN === 1'b1 && RD_EN === 1'b1)
      flag("WR_EN and RD_EN overlap");
  end

  always @(negedge WL_EN) begin
    if (write_active)
      flag("WL_EN fell during a write");
    if (read_active)
      flag("WL_EN fell during a read");
  end

  always @(posedge SLP) begin
    if (write_active || read_active)
      flag("sleep entered during an access");
    #0.05;
    if (SLP === 1'b1 && (WL_EN !== 1'b0 || WR_EN !== 1'b0 || RD_EN !== 1'b0))
      flag("enable high in sleep");
  end

  // REGISTER TOGGLES
  // Registers may change only just after their gated clock rises, or when sleep clears them.
  always @(RA or CA) check_toggle(1'b0);
  always @(WD) check_toggle(1'b1);

  task automatic check_toggle(input logic data);
    realtime changed, clock_rise;
    changed = $realtime;
    fork
      begin
        #0.001;
        clock_rise = data ? wr_rise : wl_rise;
        if (SLP !== 1'b1 && !$isunknown(SLP)
            && (clock_rise < changed - register_window_ns || clock_rise > changed))
          flag(data ? "WD changed without a write" : "RA or CA changed without an access");
      end
    join_none
  endtask

endmodule
