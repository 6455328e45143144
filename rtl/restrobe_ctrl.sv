// -----------------------------------------------------------------------------
// restrobe_ctrl.sv   calibration and lock control, top
// -----------------------------------------------------------------------------

module restrobe_ctrl (
  input  logic       rst_n,
  input  logic       clk_ref,
  input  logic       fb_clk,
  input  logic [2:0] s,         // div5's state
  input  logic [2:0] sf,        // div5's state taken as Q falls, beside div5 (qcap)
  input  logic [1:0] ph,        // {Q, I}: the ring's phases, buffered (quarter-cycle counts)
  input  logic       lks,

  // ---- register port, on the host's clock (design review R29)
  input  logic       clk_host,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       busy,

  output logic [6:0] ring_code,
  output logic [3:0] band,
  output logic       vco_en,
  output logic       bias_en,
  output logic       cp_en,
  output logic       preset,
  output logic       div_rstb,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

  // ---- resets: asserted at once, released on each clock --------------------------------
  logic [1:0] ref_sync, half_sync;
  logic       rst_ref_n, rst_half_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_sync <= '0;
    else        ref_sync <= {ref_sync[0], 1'b1};
  assign rst_ref_n = ref_sync[1];

  // ---- clk_half: clk_ref gated to every other rising edge ------------------------------------
  // A clock gate in clk_ref's tree, not a divider's flop: the tree builder balances clk_half's
  // sinks with clk_ref's, so the outputs retimed on clk_ref's falling edge get their half
  // reference period from a clk_half edge (a divider's flop and a tree of its own left 2.0 ns
  // of skew there at the slow Liberty, design failures). Its edges fall where the divider's
  // rose: the first reference edge after reset's release, then every other; none in reset.
  logic clk_half, half_ph, half_en;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) half_ph <= 1'b0;
    else            half_ph <= ~half_ph;
  assign half_en = rst_ref_n & ~half_ph;

`ifdef SYNTHESIS
  // the flow's clock gate (the kit's dlclkp through its map file)
  OPENROAD_CLKGATE u_half_gate (.CK(clk_ref), .E(half_en), .GCK(clk_half));
`else
  // as the kit's gate: the enable latched while clk_ref is low
  logic half_en_q;
  always_latch
    if (!clk_ref) half_en_q = half_en;
  assign clk_half = clk_ref & half_en_q;
`endif

  always_ff @(posedge clk_half or negedge rst_ref_n)
    if (!rst_ref_n) half_sync <= '0;
    else            half_sync <= {half_sync[0], 1'b1};
  assign rst_half_n = half_sync[1];

  // ---- lks into clk_half --------------------------------------------------------------------
  logic [1:0] lks_sync;

  always_ff @(posedge clk_half or negedge rst_half_n)
    if (!rst_half_n) lks_sync <= '0;
    else             lks_sync <= {lks_sync[0], lks};

  // ---- blocks ---------------------------------------------------------------------------------
  logic        enable, restart, ring_ovr, band_ovr;
  logic [6:0]  ring_ovr_code, cal_ring;
  logic [3:0]  band_ovr_code, cal_band;
  logic [7:0]  trim_offset;
  logic        meas_start, meas_clear, meas_done;
  logic [6:0]  meas_len;
  logic [12:0] meas_count;
  logic [2:0]  state_code;
  logic [4:0]  fail_cause;
  logic [1:0]  losses;
  logic        loss_event, recal_event;
  logic        seq_bias, seq_vco, seq_cp, seq_preset, seq_rstb, seq_locked, seq_lol, seq_fail;

  ring_meter u_meter (
    .clk      (clk_half),
    .rst_n    (rst_half_n),
    .fb_clk   (fb_clk),
    .fb_rst_n (rst_n),
    .s        (s),
    .sf       (sf),
    .ph       (ph),
    .start    (meas_start),
    .clear    (meas_clear),
    .len      (meas_len),
    .done     (meas_done),
    .count    (meas_count)
  );

  cal_seq u_seq (
    .clk         (clk_half),
    .rst_n       (rst_half_n),
    .enable      (enable),
    .restart     (restart),
    .ring_ovr    (ring_ovr),
    .band_ovr    (band_ovr),
    .trim_offset (trim_offset),
    .lks         (lks_sync[1]),
    .ring_code   (cal_ring),
    .band        (cal_band),
    .bias_en     (seq_bias),
    .vco_en      (seq_vco),
    .cp_en       (seq_cp),
    .preset      (seq_preset),
    .div_rstb    (seq_rstb),
    .meas_start  (meas_start),
    .meas_clear  (meas_clear),
    .meas_len    (meas_len),
    .meas_done   (meas_done),
    .meas_count  (meas_count),
    .state_code  (state_code),
    .locked      (seq_locked),
    .lol         (seq_lol),
    .cal_fail    (seq_fail),
    .fail_cause  (fail_cause),
    .losses      (losses),
    .loss_event  (loss_event),
    .recal_event (recal_event)
  );

  logic [3:0]  w_addr;
  logic [7:0]  w_data;
  logic        w_en;
  logic [63:0] regs;

  host_port u_port (
    .rst_n     (rst_n),
    .clk_host  (clk_host),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .busy      (busy),
    .clk       (clk_half),
    .rst_clk_n (rst_half_n),
    .w_addr    (w_addr),
    .w_data    (w_data),
    .w_en      (w_en),
    .regs      (regs)
  );

  ctrl_regs u_regs (
    .clk           (clk_half),
    .rst_n         (rst_half_n),
    .addr          (w_addr),
    .wdata         (w_data),
    .we            (w_en),
    .regs          (regs),
    .enable        (enable),
    .restart       (restart),
    .ring_ovr      (ring_ovr),
    .band_ovr      (band_ovr),
    .ring_ovr_code (ring_ovr_code),
    .band_ovr_code (band_ovr_code),
    .trim_offset   (trim_offset),
    .state_code    (state_code),
    .locked        (seq_locked),
    .cal_fail      (seq_fail),
    .fail_cause    (fail_cause),
    .losses        (losses),
    .loss_event    (loss_event),
    .recal_event   (recal_event),
    .ring_code     (ring_code),
    .band          (band)
  );

  // ---- outputs, retimed on clk_ref's falling edge ------------------------------------------
  // div5 steps to its first fb edge about two ring cycles after div_rstb rises; released
  // half a reference period ahead of a rising ref edge, fb's first edge lands near it.
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      ring_code <= '0;
      band      <= '0;
      bias_en   <= 1'b0;
      vco_en    <= 1'b0;
      cp_en     <= 1'b0;
      preset    <= 1'b1;
      div_rstb  <= 1'b0;
      locked    <= 1'b0;
      lol       <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      ring_code <= ring_ovr ? ring_ovr_code : cal_ring;
      band      <= band_ovr ? band_ovr_code : cal_band;
      bias_en   <= seq_bias;
      vco_en    <= seq_vco;
      cp_en     <= seq_cp;
      preset    <= seq_preset;
      div_rstb  <= seq_rstb;
      locked    <= seq_locked;
      lol       <= seq_lol;
      cal_fail  <= seq_fail;
    end

endmodule
