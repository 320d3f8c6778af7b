`timescale 1ns / 1ps
// tb_devarc_seq: self-checking bench of devarc_seq on the RTL and on the gate-level netlist
module tb_devarc_seq;
  localparam real TCK = 31.25;           // clk32, 32 MHz
  localparam int  N_REG = 8, N_TO = 16, N_SET = 2;

  logic clk32 = 1'b0, rst_n = 1'b1, en = 1'b0, ready_a = 1'b0;
  logic reg_en, fast_en, run_lvl, kick, det_en, out_en, ready, fault;
  int   failures = 0;
  localparam int O_REG = 7, O_FAST = 6, O_RUNL = 5, O_KICK = 4, O_DET = 3, O_OUT = 2, O_RDY = 1,
                 O_FAULT = 0;

  devarc_seq dut (.*);

  always #(TCK / 2) clk32 = ~clk32;

  // ports and dut.gclk only, so the same bench runs on the RTL and on the netlist
  wire [7:0] outs = {reg_en, fast_en, run_lvl, kick, det_en, out_en, ready, fault};

  task automatic check(input bit c, input string msg);
    if (!c) begin
      failures++;
      $display("FAIL %.3f ns: %s", $realtime, msg);
    end
  endtask

  // monitors
  realtime t_gedge = -1.0;
  int      gedges = 0;
  always @(posedge dut.gclk) begin
    t_gedge = $realtime;
    gedges++;
  end

  bit mon_on = 1'b0;   // set once reset has been applied
  always @(outs) if (mon_on) begin
    if ($isunknown(outs)) check(0, $sformatf("unknown output %b", outs));
    else if (rst_n && $realtime != t_gedge) check(0, "output change off a gclk rising edge");
  end
  always @(posedge dut.gclk) if (mon_on) #0.5 begin
    check(out_en === ready, "out_en and ready differ");
    check(!(out_en && !(reg_en && det_en)), "out_en without reg_en and det_en");
    check(!(fault && out_en), "fault with out_en");
    check(!(run_lvl && !(reg_en && det_en)), "run_lvl without reg_en and det_en");
    check(!(out_en && !run_lvl), "out_en without run_lvl");
    check(!(fault && run_lvl), "fault with run_lvl");
  end

  // run_lvl rises only on the edge that leaves CORE for SETTLE (fast_en and det_en stay high,
  // out_en low) and falls only with det_en; levels sampled mid-cycle on the falling gclk edge
  logic [7:0] outs_mid = '0;
  always @(negedge dut.gclk) outs_mid = outs;
  always @(posedge dut.gclk) if (mon_on && rst_n) #0.5 begin
    if (!outs_mid[O_RUNL] && run_lvl) begin
      check(outs_mid[O_FAST] && outs_mid[O_DET] && !outs_mid[O_KICK] && fast_en && det_en
            && !out_en, "run_lvl rose off the CORE to SETTLE edge");
`ifndef GL
      check(dut.st == 3'd3, "run_lvl rose outside SETTLE");
`endif
    end
    if (outs_mid[O_RUNL] && !run_lvl)
      check(outs_mid[O_DET] && !det_en, "run_lvl fell without det_en");
  end

  // out_en/ready may rise after en fell only on the first gated edge after the fall (its
  // synchroniser flop samples en low on that edge; the state decided on it still saw en high).
  // A rise on any later edge counts in late_out; the pulses of (b) must raise neither at all.
  bit en_fell = 1'b0;
  int g_fall = 0, late_out = 0, out_rises = 0;
  always @(negedge en) begin en_fell = 1'b1; g_fall = gedges; end
  always @(posedge en) en_fell = 1'b0;
  int lvl_rises = 0;
  always @(posedge run_lvl) lvl_rises++;
  always @(posedge out_en or posedge ready) begin
    out_rises++;
    #0.1 if (en_fell && gedges - g_fall >= 2) late_out++;
  end
`ifndef GL
  // on the RTL: out_en and ready only while the synchronised en is high, and an edge that sees
  // en_s low leaves every state but OFF for STOP
  logic en_s_used;
  always @(posedge dut.gclk) if (mon_on) begin
    en_s_used = dut.en_s;   // read before the flops move
    #0.5;
    check(!((out_en || ready) && !dut.en_s), "out_en/ready high while en_s is low");
    check(en_s_used !== 1'b0 || dut.st == 3'd0 || dut.st == 3'd5, "en_s low and not in STOP");
  end
`endif

  // glitch-free gating: gclk rises only with clk32, or with en or rst_n rising while clk32 is
  // high (the allowed shortened first pulse); it falls only with clk32 or by reset
  realtime t_clk_rise = -1.0, t_en_rise = -1.0, t_rst_rise = -1.0;
  always @(posedge clk32) t_clk_rise = $realtime;
  always @(posedge en) t_en_rise = $realtime;
  always @(posedge rst_n) t_rst_rise = $realtime;
  always @(posedge dut.gclk) if (mon_on)
    check($realtime == t_clk_rise || $realtime == t_en_rise || $realtime == t_rst_rise,
          "gclk rose without clk32, en or rst_n");
  always @(negedge dut.gclk) if (mon_on)
    check(clk32 === 1'b0 || rst_n === 1'b0, "gclk fell while clk32 is high (short pulse)");

  // tasks
  // within 4 periods the clock must stop, and stay stopped for 20 with every output low
  task automatic expect_rest(input string tag);
    int g0;
    #(4 * TCK);
    g0 = gedges;
    #(20 * TCK);
    check(gedges == g0, {tag, ": gated clock still running"});
    check(outs === 8'b0, {tag, ": outputs not low"});
    check(dut.gclk === 1'b0, {tag, ": gclk not low"});
  endtask

  // gated rising edges from now until output bit b of outs equals v (Icarus has no ref ports)
  task automatic edges_until(input int b, input logic v, output int n);
    int g0;
    g0 = gedges;
    wait (outs[b] === v);
    n = gedges - g0;
  endtask

  // one en pulse: start at phase ph (ns after a rising clk32 edge), width w
  task automatic pulse(input real ph, input real w, input string tag);
    int lo, ro, lr, g0;
    ro = out_rises;
    lr = lvl_rises;
    @(posedge clk32);
    #(ph);
    g0 = gedges;
    en = 1'b1;
    #(w);
    en = 1'b0;
    lo = late_out;
    #(16 * TCK);                        // longest: sync 2 + REG/STOP, then two cycles to stop
    check(gedges - g0 >= 2, {tag, ": the pulse did not start the gated clock"});
    expect_rest(tag);
    check(late_out == lo && out_rises == ro, {tag, ": out_en/ready rose"});
    check(lvl_rises == lr, {tag, ": run_lvl rose"});
    check(!$isunknown(outs) && outs == 0, {tag, ": outputs"});
  endtask

  // stimulus
  int      n, n_reg, n_core, n_lvl, n_set;
  real     widths[8] = '{0.2, 3.0, 10.0, 20.0, 37.5, 62.5, 100.0, 156.25};
  realtime t_en, t_rdy;

  initial begin
    // power-up with unknown flops, then reset with en low: outputs known at once,
    // clock blocked while it is held
    #1 rst_n = 1'b0;
    #1;
    mon_on = 1'b1;
    check(outs === 8'b0, "outputs unknown or high in reset");
    #(4 * TCK);
    check(gedges == 0, "gated clock runs in reset");
    rst_n = 1'b1;
    expect_rest("after reset");

    // (a) full runs, en at 8 phases, ready_a 150 ns after det_en
    for (int ph = 0; ph < 8; ph++) begin
      @(posedge clk32);
      #(ph * TCK / 8 + 0.3);
      t_en = $realtime;
      en = 1'b1;
      wait (reg_en === 1'b1);
      check(fast_en === 1'b1 && outs[5:0] == 0, "REG outputs");
      edges_until(O_DET, 1'b1, n_reg);
      check(n_reg == N_REG, $sformatf("REG lasted %0d cycles", n_reg));
      check(kick === 1'b1 && fast_en === 1'b1, "kick not raised on CORE entry");
      edges_until(O_KICK, 1'b0, n);
      check(n == 1, $sformatf("kick lasted %0d cycles", n));
      check(run_lvl === 1'b0, "run_lvl in CORE");
      fork
        begin #150 ready_a = 1'b1; end
        begin
          edges_until(O_RUNL, 1'b1, n_lvl);
          edges_until(O_OUT, 1'b1, n_set);
        end
      join
      n_core = n_lvl + n_set;
      t_rdy = $realtime;
      check(n_set == N_SET, $sformatf("run_lvl to out_en %0d cycles", n_set));
      check(ready === 1'b1 && fast_en === 1'b0 && run_lvl && reg_en && det_en && !fault,
            "RUN outputs");
      // ready_a at 150 ns after det_en: 5 cycles, 2 sync, SETTLE (2), + one for the alignment
      check(n_core >= 8 && n_core <= 10, $sformatf("det_en to out_en %0d cycles", n_core));
      $display("run %0d: en -> ready %.2f ns (REG %0d, det_en -> ready %0d cycles)",
               ph, t_rdy - t_en, n_reg, n_core);
      #(10 * TCK);
      check(ready === 1'b1, "ready lost in RUN");
      // en low: out_en/ready after 2-3 edges, det_en one edge later, reg_en one more
      @(negedge clk32);
      en = 1'b0;
      edges_until(O_OUT, 1'b0, n);
      check(n == 2, $sformatf("en low to out_en low %0d edges", n));
      check(ready === 1'b0 && det_en && run_lvl && reg_en, "STOP step 1");
      edges_until(O_DET, 1'b0, n);
      check(n == 1 && run_lvl === 1'b0 && reg_en === 1'b1, "STOP step 2");
      edges_until(O_REG, 1'b0, n);
      check(n == 1, "STOP step 3");
      ready_a = 1'b0;
      expect_rest($sformatf("run %0d", ph));
    end

    // (b) short en pulses
    pulse(5.0, 10.0, "10 ns in the high phase");
    pulse(18.0, 10.0, "10 ns in the low phase");
    pulse(0.3, 10.0, "10 ns just after a rising edge");
    pulse(21.0, 10.0, "10 ns ending just before a rising edge");
    pulse(5.0, 1.2 * TCK, "1.2 cycles from the high phase");
    pulse(20.0, 1.2 * TCK, "1.2 cycles from the low phase");
    pulse(26.25, 10.0, "10 ns over one rising edge");
    pulse(20.0, 20.0, "20 ns over one rising edge");
    for (int k = 2; k <= 5; k++) begin
      pulse(7.0, k * TCK, $sformatf("%0d cycles", k));
      pulse(30.0, k * TCK, $sformatf("%0d cycles, en near an edge", k));
    end
    // sweep: widths x 16 phases
    begin
      foreach (widths[i])
        for (int p = 0; p < 16; p++)
          pulse(p * TCK / 16 + 0.05, widths[i], $sformatf("sweep w %.2f ph %0d", widths[i], p));
    end

    // (c) en dropped in each state; no out_en/ready afterwards
    // REG
    en = 1'b1;
    wait (reg_en === 1'b1);
    repeat (2) @(posedge dut.gclk);
    en = 1'b0;
    #(16 * TCK);
    expect_rest("en low in REG");
    // CORE (no ready_a)
    en = 1'b1;
    wait (det_en === 1'b1);
    repeat (3) @(posedge dut.gclk);
    en = 1'b0;
    #(16 * TCK);
    check(fault === 1'b0, "FAULT after en low in CORE");
    expect_rest("en low in CORE");
    // SETTLE: ready_a with det_en, en falls so that en_s is low first in SETTLE: edges after
    // det_en: 1 rdy_s1, 2 rdy_s (en_s1 low), 3 CORE -> SETTLE (en_s low), 4 SETTLE -> STOP
    en = 1'b1;
    wait (det_en === 1'b1);
    n = lvl_rises;
    ready_a = 1'b1;
    @(posedge dut.gclk);
    #1 en = 1'b0;
    #(16 * TCK);
    ready_a = 1'b0;
    check(lvl_rises == n + 1, "en low in SETTLE: SETTLE not entered (run_lvl)");
    expect_rest("en low in SETTLE");
    // FAULT: no ready_a for N_TO cycles
    en = 1'b1;
    wait (det_en === 1'b1);
    edges_until(O_FAULT, 1'b1, n);
    check(n == N_TO, $sformatf("CORE to FAULT %0d cycles", n));
    check(reg_en && det_en && !fast_en && !run_lvl && !out_en && !kick, "FAULT outputs");
    ready_a = 1'b1;                    // a late ready_a does not leave FAULT
    #(10 * TCK);
    check(fault === 1'b1 && out_en === 1'b0, "FAULT left on a late ready_a");
    en = 1'b0;
    edges_until(O_FAULT, 1'b0, n);
    check(n == 3, $sformatf("FAULT to STOP %0d edges", n));
    ready_a = 1'b0;
    #(6 * TCK);
    expect_rest("en low in FAULT");

    // (d) reset in the middle of CORE: outputs low at once, restart after release
    en = 1'b1;
    wait (det_en === 1'b1);
    #(TCK + 3);
    rst_n = 1'b0;
    #0.01 check(outs === 8'b0, "reset did not clear the outputs at once");
    #(4 * TCK);
    check(outs === 8'b0, "outputs in reset");
    rst_n = 1'b1;
    edges_until(O_DET, 1'b1, n);
    check(n >= N_REG + 2 && n <= N_REG + 4, $sformatf("restart after reset: %0d edges", n));
    en = 1'b0;
    #(16 * TCK);
    expect_rest("after reset in CORE");
    rst_n = 1'b0;
    #(2 * TCK);
    rst_n = 1'b1;
    expect_rest("reset with en low");

    check(late_out == 0, $sformatf("out_en/ready rose %0d times late after en fell", late_out));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000;
    check(0, "time-out");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
