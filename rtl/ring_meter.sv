// -----------------------------------------------------------------------------
// ring_meter.sv   ring cycles counted over a clk_half window
// -----------------------------------------------------------------------------
// The count is 5 x fb edges + div5's position, both sampled at the window's ends.
// fb's rising and falling edges each keep a Gray copy of the edge count, so that a
// sample near either fb edge reads the copy that is not changing at that moment.

module ring_meter #(
  parameter int FB_BITS    = 10,
  parameter int COUNT_BITS = 13,
  parameter int LEN_BITS   = 7
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  fb_clk,
  input  logic                  fb_rst_n,
  input  logic [2:0]            s,
  input  logic                  start,
  input  logic                  clear,
  input  logic [LEN_BITS-1:0]   len,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  function automatic logic [FB_BITS-1:0] to_gray(input logic [FB_BITS-1:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [FB_BITS-1:0] from_gray(input logic [FB_BITS-1:0] g);
    logic [FB_BITS-1:0] b;
    b = g;
    for (int i = 1; i < FB_BITS; i++) b = b ^ (g >> i);
    return b;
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

  // ---- samples into clk ----------------------------------------------------------
  logic [FB_BITS-1:0] rise_s1, rise_s2, fall_s1, fall_s2;
  logic [2:0]         s_s1, s_s2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise_s1 <= '0;  rise_s2 <= '0;
      fall_s1 <= '0;  fall_s2 <= '0;
      s_s1    <= 3'b110;
      s_s2    <= 3'b110;
    end else begin
      rise_s1 <= rise_gray;  rise_s2 <= rise_s1;
      fall_s1 <= fall_gray;  fall_s2 <= fall_s1;
      s_s1    <= s;          s_s2    <= s_s1;
    end

  // ---- position: fb cycles and ring cycles since fb rose -----------------------
  // 000 and 101 are read only while 100 -> 001 changes: either neighbour is one off.
  logic [2:0]         phase;
  logic [FB_BITS-1:0] cycles;

  always_comb begin
    case (s_s2)
      3'b001, 3'b101: phase = 3'd0;
      3'b011:         phase = 3'd1;
      3'b010:         phase = 3'd2;
      3'b110, 3'b111: phase = 3'd3;
      default:        phase = 3'd4;
    endcase
    case (phase)
      3'd4:    cycles = from_gray(fall_s2);
      3'd0:    cycles = from_gray(fall_s2) + 1'b1;
      default: cycles = from_gray(rise_s2);
    endcase
  end

  // ---- window ----------------------------------------------------------------------
  // A window opens at the clk edge that sees start and closes len edges later; each end
  // is taken two edges on, when its sample has passed both flops.
  logic [LEN_BITS-1:0] left;
  logic [1:0]          open_pipe, shut_pipe;
  logic [FB_BITS-1:0]  cycles_open;
  logic [2:0]          phase_open;
  logic [FB_BITS-1:0]  span;
  logic signed [COUNT_BITS+1:0] total;

  assign span  = cycles - cycles_open;
  assign total = $signed({2'b00, span, 2'b00} + {4'b0000, span}) +
                 $signed({1'b0, phase}) - $signed({1'b0, phase_open});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left        <= '0;
      open_pipe   <= '0;
      shut_pipe   <= '0;
      cycles_open <= '0;
      phase_open  <= '0;
      count       <= '0;
      done        <= 1'b0;
    end else if (clear) begin
      left      <= '0;
      open_pipe <= '0;
      shut_pipe <= '0;
      done      <= 1'b0;
    end else begin
      open_pipe <= {open_pipe[0], start};
      shut_pipe <= {shut_pipe[0], left == 1};
      if (start)          left <= len;
      else if (left != 0) left <= left - 1'b1;

      if (open_pipe[1]) begin
        cycles_open <= cycles;
        phase_open  <= phase;
      end

      done <= shut_pipe[1];
      if (shut_pipe[1])
        count <= (total < 0) ? '0 : total[COUNT_BITS-1:0];
    end

endmodule
