// -----------------------------------------------------------------------------
// reset_tb.sv   no unknown output during or after reset
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_tb;

  logic       rst_n, clk_ref, clk_host, fb_clk, lks, we, busy;
  logic [2:0] s, sf;
  logic [1:0] ph;
  logic [3:0] addr;
  logic [7:0] wdata, rdata;
  logic [6:0] ring_code;
  logic [3:0] band;
  logic       vco_en, bias_en, cp_en, preset, div_rstb, locked, lol, cal_fail;

  restrobe_ctrl dut (.*);

  // 133.33 MHz reference; div5 held in reset, so fb stays low and s and sf at 110; the ring's
  // phases still (its bias is off until the sequencer starts it)
  initial clk_ref = 1'b0;
  always #3750 clk_ref = ~clk_ref;

  // the host's clock, unrelated to the reference
  initial clk_host = 1'b0;
  always #4865 clk_host = ~clk_host;

  localparam int N_OUT = 12 + 16;
  bit   unknown [N_OUT];
  int   checks;

  task automatic check_outputs(input string when);
    logic [7:0] seen;
    checks++;
    if ($isunknown(ring_code)) begin unknown[0]  = 1; $display("unknown ring_code %s", when); end
    if ($isunknown(band))      begin unknown[1]  = 1; $display("unknown band %s", when); end
    if ($isunknown(vco_en))    begin unknown[2]  = 1; $display("unknown vco_en %s", when); end
    if ($isunknown(bias_en))   begin unknown[3]  = 1; $display("unknown bias_en %s", when); end
    if ($isunknown(cp_en))     begin unknown[4]  = 1; $display("unknown cp_en %s", when); end
    if ($isunknown(preset))    begin unknown[5]  = 1; $display("unknown preset %s", when); end
    if ($isunknown(div_rstb))  begin unknown[6]  = 1; $display("unknown div_rstb %s", when); end
    if ($isunknown(locked))    begin unknown[7]  = 1; $display("unknown locked %s", when); end
    if ($isunknown(lol))       begin unknown[8]  = 1; $display("unknown lol %s", when); end
    if ($isunknown(cal_fail))  begin unknown[9]  = 1; $display("unknown cal_fail %s", when); end
    if ($isunknown(rdata))     begin unknown[10] = 1; $display("unknown rdata %s", when); end
    if ($isunknown(busy))      begin unknown[11] = 1; $display("unknown busy %s", when); end
    for (int a = 0; a < 16; a++) begin
      addr = a[3:0];
      #1;
      if ($isunknown(rdata)) begin
        unknown[12 + a] = 1;
        $display("unknown rdata at address %0d %s", a, when);
      end
    end
    addr = 4'h0;
  endtask

  initial begin
    int n;
    rst_n = 1'b0;
    fb_clk = 1'b0;
    s = 3'b110;
    sf = 3'b110;
    ph = 2'b00;
    lks = 1'b0;
    we = 1'b0;
    addr = 4'h0;
    wdata = 8'h00;

    // in reset, before and after clk_ref has run
    #100;
    check_outputs("in reset at 0.1 ns");
    #50000;
    check_outputs("in reset at 50 ns");

    // released, then every 50 ns to 2 us
    @(posedge clk_ref);
    #1000 rst_n = 1'b1;
    for (int k = 0; k < 40; k++) begin
      #50000;
      check_outputs($sformatf("%0d ns after release", 50 * (k + 1)));
    end

    n = 0;
    foreach (unknown[i]) n += unknown[i];
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", n);
    $finish;
  end

endmodule
