// -----------------------------------------------------------------------------
// ring_meter.sv   quarter ring cycles counted over a clk_half window
// -----------------------------------------------------------------------------
// The count is in quarter ring cycles (design review R1, R27, R33): at each window end
// the ring's position is 4 x (5 x fb edges + div5's position) + the quadrant that I and Q
// (ph[0], ph[1]) give as a two-bit Gray code. Q lags I by a quarter, so since I rose
// (ph1, ph0) reads 01, 11, 10, 00: quadrants 0, 1, 2, 3.
//
// div5 steps a clock-to-state delay after I rises (85-267 ps after ph[0] at the pins, qcap
// bench at 800 MHz), so a sample just after I rose would read quadrant 0 with the old
// state, a whole ring cycle low. The state is read where it is still:
//   quadrants 2, 3 (I low):  s itself, settled since early in the cycle, and it moves only
//                            after I rises again;
//   quadrants 0, 1 (I high): sf, a copy of s that qcap takes beside div5 as Q falls (3/4 into
//                            the cycle before, the state long settled), plus one ring cycle;
//                            it moves 181 ps or more before I rises and 336 ps or more after
//                            I falls (the same bench).
// Each is still for a margin either side of the quadrants that read it, so the pins' paths to
// their samplers need only match within it (flow/restrobe_ctrl.sdc); a sample on a quadrant
// boundary reads either neighbour, one quarter apart, and lock tolerates +-1 quarter. A copy
// taken in flops of this logic missed: a kit flop's clock-to-output and a clock tree at the
// slow Liberty are longer than the quarter (design failures).
// fb's rising and falling edges each keep a Gray copy of the edge count; the state read
// picks the one that moved a ring cycle and a half or more before the sample.

module ring_meter #(
  parameter int FB_BITS    = 10,
  parameter int COUNT_BITS = 13,
  parameter int LEN_BITS   = 7
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  fb_clk,
  input  logic                  fb_rst_n,
  input  logic [2:0]            s,         // div5's state
  input  logic [2:0]            sf,        // div5's state taken as Q falls, beside div5 (qcap)
  input  logic [1:0]            ph,        // {Q, I}, buffered ring phases
  input  logic                  start,
  input  logic                  clear,
  input  logic [LEN_BITS-1:0]   len,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  localparam int POS_BITS = FB_BITS + 5;   // quarters: 4 x (5 x fb cycles + 0..4) + 0..3

  function automatic logic [FB_BITS-1:0] to_gray(input logic [FB_BITS-1:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [FB_BITS-1:0] from_gray(input logic [FB_BITS-1:0] g);
    logic [FB_BITS-1:0] b;
    b = g;
    for (int i = 1; i < FB_BITS; i++) b = b ^ (g >> i);
    return b;
  endfunction

  // ring cycles since an fb edge count: div5's state against its two Gray edge counts.
  // 000 and 101 are read only while 100 -> 001 changes: either neighbour is one off.
  function automatic logic [POS_BITS-1:0] ring_pos(input logic [2:0] st,
                                                   input logic [FB_BITS-1:0] rise_g,
                                                   input logic [FB_BITS-1:0] fall_g);
    logic [2:0]         phase;
    logic [FB_BITS-1:0] cycles;
    case (st)
      3'b001, 3'b101: phase = 3'd0;
      3'b011:         phase = 3'd1;
      3'b010:         phase = 3'd2;
      3'b110, 3'b111: phase = 3'd3;
      default:        phase = 3'd4;
    endcase
    case (phase)
      3'd4:    cycles = from_gray(fall_g);
      3'd0:    cycles = from_gray(fall_g) + 1'b1;
      default: cycles = from_gray(rise_g);
    endcase
    return POS_BITS'(cycles) * POS_BITS'(5) + POS_BITS'(phase);
  endfunction

  // ---- fb domain: edge counts --------------------------------------------------
  // fb stops while div5 is held in reset and only differences of these counts are read, so
  // fb_rst_n needs no release on fb_clk and no fb edge is lost to a synchroniser.
  logic [FB_BITS-1:0] rise_bin, rise_gray, fall_gray;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      rise_bin  <= '0;
      rise_gray <= '0;
    end else begin
      rise_bin  <= rise_bin + 1'b1;
      rise_gray <= to_gray(rise_bin + 1'b1);
    end

  always_ff @(negedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) fall_gray <= '0;
    else           fall_gray <= rise_gray;

  // ---- samples into clk: every bit through two flops, the same edge for all ---------------
  logic [FB_BITS-1:0] rise_s1, rise_s2, fall_s1, fall_s2;
  logic [2:0]         s_s1, s_s2, sf_s1, sf_s2;
  logic [1:0]         ph_s1, ph_s2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise_s1 <= '0;  rise_s2 <= '0;
      fall_s1 <= '0;  fall_s2 <= '0;
      s_s1    <= 3'b110;  s_s2  <= 3'b110;
      sf_s1   <= 3'b110;  sf_s2 <= 3'b110;
      ph_s1   <= '0;  ph_s2   <= '0;
    end else begin
      rise_s1 <= rise_gray;  rise_s2 <= rise_s1;
      fall_s1 <= fall_gray;  fall_s2 <= fall_s1;
      s_s1    <= s;          s_s2    <= s_s1;
      sf_s1   <= sf;         sf_s2   <= sf_s1;
      ph_s1   <= ph;         ph_s2   <= ph_s1;
    end

  // ---- position in quarters ---------------------------------------------------------
  // ring cycles wrap at 5 x 2^FB_BITS (the edge counts' own wrap); quarters at 4 x that
  localparam int RING_WRAP = 5 * (1 << FB_BITS);
  localparam int WRAP      = 4 * RING_WRAP;

  logic [1:0]          quadrant;
  logic [POS_BITS-1:0] cyc, pos;

  always_comb begin
    case (ph_s2)                       // {Q, I}: Gray 01, 11, 10, 00
      2'b01:   quadrant = 2'd0;
      2'b11:   quadrant = 2'd1;
      2'b10:   quadrant = 2'd2;
      default: quadrant = 2'd3;
    endcase
    if (ph_s2[0])                      // I high: the copy from Q's fall, one cycle on
      cyc = ring_pos(sf_s2, rise_s2, fall_s2) + 1'b1;
    else                               // I low: the state itself
      cyc = ring_pos(s_s2, rise_s2, fall_s2);
    if (cyc >= POS_BITS'(RING_WRAP)) cyc = cyc - POS_BITS'(RING_WRAP);
    pos = {cyc[POS_BITS-3:0], quadrant};
  end

  // ---- window ----------------------------------------------------------------------
  // A window opens at the clk edge that sees start and closes len edges later; each end
  // is taken three edges on, when its sample has passed both flops and the position's
  // register (the position's arithmetic takes most of a clk period at the slow corner).
  logic [LEN_BITS-1:0] left;
  logic [2:0]          open_pipe, shut_pipe;
  logic [POS_BITS-1:0] pos_q, pos_open, span;

  // a window spans far less than the wrap
  assign span = (pos_q >= pos_open) ? pos_q - pos_open : POS_BITS'(WRAP) - pos_open + pos_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pos_q <= '0;
    else        pos_q <= pos;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left      <= '0;
      open_pipe <= '0;
      shut_pipe <= '0;
      pos_open  <= '0;
      count     <= '0;
      done      <= 1'b0;
    end else if (clear) begin
      left      <= '0;
      open_pipe <= '0;
      shut_pipe <= '0;
      done      <= 1'b0;
    end else begin
      open_pipe <= {open_pipe[1:0], start};
      shut_pipe <= {shut_pipe[1:0], left == 1};
      if (start)          left <= len;
      else if (left != 0) left <= left - 1'b1;

      if (open_pipe[2]) pos_open <= pos_q;

      done <= shut_pipe[2];
      if (shut_pipe[2])
        count <= (span >> COUNT_BITS) != 0 ? '1 : span[COUNT_BITS-1:0];
    end

endmodule
