// -----------------------------------------------------------------------------
// ctrl_regs.sv   control and status registers
// -----------------------------------------------------------------------------

module ctrl_regs (
  input  logic       clk,
  input  logic       rst_n,

  // ---- port (from host_port: writes already in this clock's domain)
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [63:0] regs,     // read values, address k at [8k +: 8]

  // ---- control
  output logic       enable,
  output logic       restart,
  output logic       ring_ovr,
  output logic       band_ovr,
  output logic [6:0] ring_ovr_code,
  output logic [3:0] band_ovr_code,
  output logic [7:0] trim_offset,

  // ---- status
  input  logic [2:0] state_code,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic [4:0] fail_cause,
  input  logic [1:0] losses,
  input  logic       loss_event,
  input  logic       recal_event,
  input  logic [6:0] ring_code,
  input  logic [3:0] band
);

  localparam logic [3:0] A_CTRL      = 4'h0;
  localparam logic [3:0] A_RING_OVR  = 4'h1;
  localparam logic [3:0] A_BAND_OVR  = 4'h2;
  localparam logic [3:0] A_TRIM_OFS  = 4'h3;
  localparam logic [3:0] A_STATUS    = 4'h4;
  localparam logic [3:0] A_FAIL      = 4'h5;
  localparam logic [3:0] A_RING_CODE = 4'h6;
  localparam logic [3:0] A_BAND      = 4'h7;

  // 0: the rail-to-rail ring's lock range centres on 3 x its free run (ilfd bench at tt, slow
  // and fast: the centre within 1 % of it), so the trim aims at f/3 itself
  localparam logic [7:0] TRIM_OFS_RESET = 8'd0;

  logic lol_sticky, recal_sticky;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b1;
      restart       <= 1'b0;
      ring_ovr      <= 1'b0;
      band_ovr      <= 1'b0;
      ring_ovr_code <= 7'd32;
      band_ovr_code <= 4'd7;
      trim_offset   <= TRIM_OFS_RESET;
      lol_sticky    <= 1'b0;
      recal_sticky  <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (loss_event)  lol_sticky   <= 1'b1;
      if (recal_event) recal_sticky <= 1'b1;
      if (we)
        case (addr)
          A_CTRL: begin
            enable   <= wdata[0];
            ring_ovr <= wdata[1];
            band_ovr <= wdata[2];
            restart  <= wdata[7];
          end
          A_RING_OVR: ring_ovr_code <= wdata[6:0];
          A_BAND_OVR: band_ovr_code <= wdata[3:0];
          A_TRIM_OFS: trim_offset   <= wdata;
          A_STATUS: begin
            if (wdata[4]) lol_sticky   <= 1'b0;
            if (wdata[6]) recal_sticky <= 1'b0;
          end
          default: ;
        endcase
    end

  assign regs[8 * A_CTRL      +: 8] = {5'd0, band_ovr, ring_ovr, enable};
  assign regs[8 * A_RING_OVR  +: 8] = {1'b0, ring_ovr_code};
  assign regs[8 * A_BAND_OVR  +: 8] = {4'd0, band_ovr_code};
  assign regs[8 * A_TRIM_OFS  +: 8] = trim_offset;
  assign regs[8 * A_STATUS    +: 8] = {1'b0, recal_sticky, cal_fail, lol_sticky, locked, state_code};
  assign regs[8 * A_FAIL      +: 8] = {losses, 1'b0, fail_cause};
  assign regs[8 * A_RING_CODE +: 8] = {1'b0, ring_code};
  assign regs[8 * A_BAND      +: 8] = {4'd0, band};

endmodule
