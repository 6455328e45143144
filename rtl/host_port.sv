// -----------------------------------------------------------------------------
// host_port.sv   register port on the host's clock
// -----------------------------------------------------------------------------
// Design review R29. The host writes and reads on its own clk_host, unrelated to clk_ref.
// A write is held in the host domain and handed to clk_half by a toggle handshake: the
// request toggle crosses through two flops, clk_half takes the held address and data (stable
// since the host's edge that set them) as a one-cycle write, and its acknowledge toggle
// crosses back. busy is high from the write's edge until the acknowledge is back; a write
// while busy is not taken (the host waits for busy low).
// Read-back: clk_half loads a shadow of every register, toggles a flag, and loads again only
// once the host domain has copied the shadow and toggled back; rdata is the host's copy at
// addr. Every multi-bit crossing is held stable by its handshake for two or more
// destination edges (the SDC bounds those paths: flow/restrobe_ctrl.sdc).

module host_port #(
  parameter int N_REGS = 8
) (
  input  logic                  rst_n,      // asynchronous, asserted at once in both domains

  // ---- host side
  input  logic                  clk_host,
  input  logic [3:0]            addr,
  input  logic [7:0]            wdata,
  input  logic                  we,
  output logic [7:0]            rdata,
  output logic                  busy,

  // ---- control side
  input  logic                  clk,        // clk_half
  input  logic                  rst_clk_n,  // released on clk
  output logic [3:0]            w_addr,
  output logic [7:0]            w_data,
  output logic                  w_en,
  input  logic [8*N_REGS-1:0]   regs        // read values, address k at [8k +: 8]
);

  // ---- host reset: asserted at once, released on clk_host -----------------------
  logic [1:0] host_sync;
  logic       rst_host_n;

  always_ff @(posedge clk_host or negedge rst_n)
    if (!rst_n) host_sync <= '0;
    else        host_sync <= {host_sync[0], 1'b1};
  assign rst_host_n = host_sync[1];

  // ---- write: host holds, toggles the request -------------------------------------
  logic       req_t, ack_t;                 // request (host), acknowledge (clk)
  logic [1:0] ack_sync;                     // acknowledge into the host domain
  logic [3:0] h_addr;
  logic [7:0] h_data;

  assign busy = req_t != ack_sync[1];

  always_ff @(posedge clk_host or negedge rst_host_n)
    if (!rst_host_n) begin
      req_t    <= 1'b0;
      ack_sync <= '0;
      h_addr   <= '0;
      h_data   <= '0;
    end else begin
      ack_sync <= {ack_sync[0], ack_t};
      if (we && !busy) begin
        h_addr <= addr;
        h_data <= wdata;
        req_t  <= ~req_t;
      end
    end

  // ---- write: clk_half takes it on the synchronised request's change -------------------
  logic [2:0] req_sync;                     // two flops, then the edge detector's

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      req_sync <= '0;
      ack_t    <= 1'b0;
      w_en     <= 1'b0;
      w_addr   <= '0;
      w_data   <= '0;
    end else begin
      req_sync <= {req_sync[1:0], req_t};
      w_en     <= req_sync[2] != req_sync[1];
      if (req_sync[2] != req_sync[1]) begin
        w_addr <= h_addr;
        w_data <= h_data;
        ack_t  <= req_sync[1];
      end
    end

  // ---- read-back: shadow in clk_half, copied by the host on the flag's change --------------
  logic [8*N_REGS-1:0] shadow, copy;
  logic                flag_t, back_t;      // shadow loaded (clk), copied (host)
  logic [1:0]          back_sync;           // copied, into clk
  logic [2:0]          flag_sync;           // loaded, into the host, then its edge detector's

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      shadow    <= '0;
      flag_t    <= 1'b0;
      back_sync <= '0;
    end else begin
      back_sync <= {back_sync[0], back_t};
      if (back_sync[1] == flag_t) begin
        shadow <= regs;
        flag_t <= ~flag_t;
      end
    end

  always_ff @(posedge clk_host or negedge rst_host_n)
    if (!rst_host_n) begin
      copy      <= '0;
      back_t    <= 1'b0;
      flag_sync <= '0;
    end else begin
      flag_sync <= {flag_sync[1:0], flag_t};
      if (flag_sync[2] != flag_sync[1]) begin
        copy   <= shadow;
        back_t <= flag_sync[1];
      end
    end

  assign rdata = (addr < 4'(N_REGS)) ? copy[8 * addr +: 8] : 8'd0;

endmodule
