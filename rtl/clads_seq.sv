// Sequencer of the CLADS macro: input registers, clock gates and the sleep handshake.

module clads_seq (
  input  logic       CLK,
  input  logic [5:0] A,
  input  logic [3:0] D,
  input  logic       REN,
  input  logic       WEN,
  input  logic       SLEEP,
  output logic [3:0] RA,
  output logic [3:0] RA_N,
  output logic [1:0] CA,
  output logic [3:0] WD,
  output logic       WL_EN,
  output logic       WR_EN,
  output logic       RD_EN,
  output logic       SLP,
  output logic       READY
);

  logic clk_n;
  logic fall_clk;      // rises at each falling CLK edge that fall_en lets through
  logic awake;         // low in sleep, high again as soon as SLEEP falls
  logic fall_en;       // the next falling edge can change SLP or open_q
  logic open_q;        // the next rising edge may carry an access
  logic read_en, write_en, access_en;
  logic access_clk, write_clk, read_clk;

  // REGISTER CLOCKS
  // The falling-edge gate latches while CLK is high, so a release up to a setup time before a
  // falling edge clocks the sleep registers on that edge. It opens only for an edge that can
  // change them: in sleep until SLP is set, awake until open_q is set, so an open macro's sleep
  // registers see no clock. SLEEP itself selects, to keep the slow clear of SLP out of that
  // setup.
  assign awake = ~(SLP & SLEEP);
  assign fall_en = SLEEP ? ~SLP : ~open_q;

  sg13g2_inv_1  u_clock_inv (.Y(clk_n), .A(CLK));
  sg13g2_lgcp_1 u_fall_gate (.GCLK(fall_clk), .CLK(clk_n), .GATE(fall_en));

  // SLEEP AND READY
  // SLP is set by a falling edge that finds SLEEP high and is cleared by the SLEEP pin itself.
  // At power-up SLP either comes up high and stays, or comes up low with its clock gate open and
  // the next falling edge sets it, so two cycles of SLEEP leave every output known.
  always_ff @(posedge fall_clk or negedge SLEEP)
    if (!SLEEP)
      SLP <= 1'b0;
    else
      SLP <= 1'b1;

  // Cleared in sleep because its clock stops there. It sets at the falling edge that samples
  // the release and is READY itself, so the first rising edge after it takes reads and writes.
  // That edge's refresh and read both run once VOK has released the clamps. It loads ~SLEEP, not
  // 1, so an edge that finds SLEEP high again (and sets SLP) never shows a runt on READY.
  always_ff @(posedge fall_clk or negedge awake)
    if (!awake)
      open_q <= 1'b0;
    else
      open_q <= ~SLEEP;

  // ACCESS CLOCKS
  // A cycle with WEN high is a write, and one that finds READY low does nothing.
  assign write_en  = WEN;
  assign read_en   = REN & ~WEN;
  assign access_en = write_en | read_en;

  // The three gates take CLK itself, one gate less on the access paths and no clock buffer
  // toggling on every edge, at the cost of their clock pins toggling in sleep. open_q in each
  // enable keeps them shut there.
  sg13g2_lgcp_1 u_access_gate (.GCLK(access_clk), .CLK(CLK), .GATE(access_en & open_q));
  sg13g2_lgcp_1 u_write_gate (.GCLK(write_clk), .CLK(CLK), .GATE(write_en & open_q));
  sg13g2_lgcp_1 u_read_gate (.GCLK(read_clk), .CLK(CLK), .GATE(read_en & open_q));

  sg13g2_buf_2 u_wl_buf (.X(WL_EN), .A(access_clk));
  sg13g2_buf_2 u_wr_buf (.X(WR_EN), .A(write_clk));
  sg13g2_buf_1 u_rd_buf (.X(RD_EN), .A(read_clk));
  sg13g2_buf_2 u_ready_buf (.X(READY), .A(open_q));

  // ADDRESS AND DATA REGISTERS
  // Cleared in sleep so that no core input is left unknown after the power-up reset.
  // The row address registers are kit flops with both outputs, so the core's predecoders
  // take RA and RA_N with no inverter of their own.
  logic slp_n;

  sg13g2_inv_1 u_reset_inv (.Y(slp_n), .A(SLP));

  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : row_address
    sg13g2_dfrbp_1 u_register (.Q(RA[bit_index]), .Q_N(RA_N[bit_index]), .CLK(access_clk),
                               .D(A[bit_index + 2]), .RESET_B(slp_n));
  end

  always_ff @(posedge access_clk or negedge slp_n)
    if (!slp_n)
      CA <= '0;
    else
      CA <= A[1:0];

  always_ff @(posedge write_clk or negedge slp_n)
    if (!slp_n)
      WD <= '0;
    else
      WD <= D;

endmodule
