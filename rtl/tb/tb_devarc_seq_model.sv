// tb_devarc_seq_model: self-checking bench of devarc_seq driving the real-number model of the macro
`timescale 1ns / 1ps
module tb_devarc_seq_model;
  localparam real TCK = 31.25;                        // clk32, 32 MHz
  localparam int  N_REG = 8, N_TO = 16, N_SET = 2;    // the sequencer's defaults
  localparam int  O_REG = 7, O_FAST = 6, O_RUNL = 5, O_KICK = 4, O_DET = 3, O_OUT = 2, O_RDY = 1,
                  O_FAULT = 0;

  logic       clk32 = 1'b0, rst_n = 1'b1, en = 1'b0;
  logic       ready_a, reg_en, fast_en, run_lvl, kick, det_en, out_en, ready, fault;
  logic [2:0] code = 3'd4;                            // mid code and mid vtune, as in top
  real        vtune = 0.6;
  real        vcore, f_hz, amp_v;

  devarc_seq   dut (.*);
  devarc_model model (.*);

  // clk32 starts 37 ps late, so that no clock edge meets a step of the model's time grid
  initial begin
    #0.037;
    forever #(TCK / 2) clk32 = ~clk32;
  end

  wire [7:0] outs = {reg_en, fast_en, run_lvl, kick, det_en, out_en, ready, fault};

  // +nostart: the model runs with gm_scale = 0 (a core that never starts); +t_on_max_ns: the
  // wakeup_time row's limit; +amp_err_max_pct: the wakeup_amplitude row's limit; thr_v: the
  // comparator's threshold, from the model
  bit  nostart = 1'b0;
  real t_on_max = 0.0, amp_err_max = 0.0, thr_v = 0.0;

  int failures = 0;
  task automatic check(input bit c, input string msg);
    if (!c) begin
      failures++;
      if (failures <= 40) $display("FAIL %.3f ns: %s", $realtime, msg);
    end
  endtask

  // ---- monitors, from the first reset on
  bit mon_on = 1'b0;
  realtime t_gedge = -1.0;
  int      gedges = 0;
  always @(posedge dut.gclk) begin
    t_gedge = $realtime;
    gedges++;
  end

  // a named vector: Icarus 13 takes $isunknown of a concatenation as true inside a condition
  wire [8:0] seen = {outs, ready_a};
  always @(seen) if (mon_on && $isunknown(seen))
    check(0, $sformatf("unknown output %b, ready_a %b", outs, ready_a));
  always @(outs) if (mon_on && rst_n && $realtime != t_gedge)
    check(0, "output change off a gclk rising edge");
  always @(posedge clk32) if (mon_on) begin
    check(vcore == vcore && f_hz == f_hz && amp_v == amp_v, "model output not a number");
    check(out_en === ready, "out_en and ready differ");
    if (nostart) check(ready_a === 1'b0 && f_hz == 0.0, "the core oscillates with gm_scale = 0");
  end

  int      out_rises = 0, lvl_rises = 0, det_rises = 0, fault_rises = 0, reg_falls = 0;
  realtime t_out_rise = 0.0, t_fault_rise = 0.0;
  real     amp_out_rise = 0.0;
  always @(posedge out_en) begin out_rises++; t_out_rise = $realtime; amp_out_rise = amp_v; end
  always @(negedge reg_en) reg_falls++;
  always @(posedge run_lvl) lvl_rises++;
  always @(posedge det_en) det_rises++;
  always @(posedge fault) begin fault_rises++; t_fault_rise = $realtime; end

  // the synchronisers' view, modelled from the ports: en and ready_a & det_en as the last two
  // gated edges sampled them (what the state machine reads on the next edge)
  logic en_1 = 1'b0, en_2 = 1'b0, rdy_1 = 1'b0, rdy_2 = 1'b0;
  always @(negedge rst_n) {en_1, en_2, rdy_1, rdy_2} = '0;

  // ---- the order of the outputs, edge by edge (b before the edge, a after it)
  int  g_reg = 0, g_det = 0, g_lvl = 0, g_other = 0;
  // the states that STOP was entered from, told by their outputs: REG, CORE, SETTLE, RUN, FAULT
  logic [4:0] stop_from = '0;
  real amp_on = 1.0e9, f_on = 0.0;
  always @(posedge dut.gclk) if (mon_on && rst_n) begin
    logic [7:0] b, a, rose, fell;
    logic e1, e2, r2;
    int g;
    b  = outs;
    e1 = en_1;
    e2 = en_2;
    r2 = rdy_2;
    en_2  = en_1;
    en_1  = en;
    rdy_2 = rdy_1;
    rdy_1 = ready_a & det_en;
    #0.5;
    if (rst_n) begin
      a    = outs;
      g    = gedges;
      rose = a & ~b;
      fell = b & ~a;
      if (|rose) check(e2, $sformatf("outputs %b rose with the synchronised en low", rose));
      if (!e2 && (b[O_FAST] || b[O_DET] || b[O_FAULT]))
        check(a[6:0] == 0, "a synchronised en low did not send the state to STOP");
      if (a[O_OUT]) check(e1, "out_en high after its edge saw en low");
      // OFF -> REG: reg_en and fast_en alone
      if (rose[O_REG]) begin
        check(b == 0 && a == 8'b1100_0000, $sformatf("REG entered with outputs %b", a));
        g_reg = g;
      end
      // REG -> CORE after N_REG cycles: det_en with the one-cycle kick
      if (rose[O_DET]) begin
        check(rose[O_KICK] && b[O_REG] && b[O_FAST] && a[O_REG] && a[O_FAST] && !a[O_RUNL]
              && !a[O_OUT], $sformatf("CORE entered with outputs %b", a));
        check(g - g_reg == N_REG, $sformatf("REG lasted %0d cycles", g - g_reg));
        g_det = g;
      end
      if (a[O_KICK]) check(rose[O_DET], "kick high past CORE's first cycle");
      // CORE -> SETTLE once the synchronised ready_a is high: run_lvl
      if (rose[O_RUNL]) begin
        check(r2, "run_lvl rose with no synchronised ready_a");
        check(b[O_DET] && a[O_DET] && a[O_FAST] && !a[O_KICK] && !a[O_OUT] && !a[O_FAULT],
              $sformatf("SETTLE entered with outputs %b", a));
        check(g - g_det >= 3, $sformatf("SETTLE %0d edges after det_en", g - g_det));
        g_lvl = g;
      end
      // SETTLE -> RUN after N_SET cycles: out_en and ready, fast_en low, the core running
      if (rose[O_OUT]) begin
        check(rose[O_RDY] && fell[O_FAST] && a[O_REG] && a[O_DET] && a[O_RUNL] && !a[O_FAULT],
              $sformatf("RUN entered with outputs %b", a));
        check(g - g_lvl == N_SET, $sformatf("SETTLE lasted %0d cycles", g - g_lvl));
        check(ready_a === 1'b1 && f_hz > 0.0 && amp_v > thr_v,
              $sformatf("ungated with ready_a %b, f %.4g Hz, amplitude %.4g V (threshold %.4g V)",
                        ready_a, f_hz, amp_v, thr_v));
        if (amp_v < amp_on) amp_on = amp_v;
        if (f_on == 0.0) f_on = f_hz;
      end
      // CORE -> FAULT after N_TO cycles with no ready_a
      if (rose[O_FAULT]) begin
        check(nostart, "FAULT with a core that starts");
        check(b[O_DET] && !b[O_RUNL] && a[O_REG] && a[O_DET] && !a[O_FAST] && !a[O_OUT]
              && !a[O_KICK], $sformatf("FAULT entered with outputs %b", a));
        check(g - g_det == N_TO, $sformatf("CORE lasted %0d cycles before FAULT", g - g_det));
      end
      // shutdown: out_en and ready first, then det_en (run_lvl, fault with it), then reg_en
      if (fell[O_OUT]) check(a[O_REG] && a[O_DET] && a[O_RUNL], "out_en did not fall first");
      if (fell[O_DET])
        check(!b[O_OUT] && a[O_REG] && a[6:0] == 0, $sformatf("det_en fell with outputs %b", a));
      if (fell[O_RUNL]) check(fell[O_DET], "run_lvl fell without det_en");
      if (fell[O_FAULT]) check(fell[O_DET], "fault fell without det_en");
      if (fell[O_FAST]) check(a[O_REG] && ((a[O_RUNL] && a[O_DET]) || rose[O_FAULT] || !e2),
                              "fast_en fell off RUN, FAULT or STOP");
      // RUN entered: out_en with it only if the same edge saw en high (else STOP follows)
      if (fell[O_FAST] && a[O_RUNL])
        check(a[O_OUT] == e1 && !a[O_KICK] && !a[O_FAULT],
              $sformatf("RUN entered with outputs %b, en %b", a, e1));
      if (|b[6:0] && a[6:0] == 0) begin
        g_other = g;
        if (b[O_FAULT])                    stop_from[4] = 1'b1;
        else if (b[O_RUNL] && !b[O_FAST])  stop_from[3] = 1'b1;
        else if (b[O_RUNL])                stop_from[2] = 1'b1;
        else if (b[O_DET])                 stop_from[1] = 1'b1;
        else                               stop_from[0] = 1'b1;
      end
      if (fell[O_REG]) begin
        check(b[6:0] == 0, $sformatf("reg_en fell with outputs %b", b));
        check(g - g_other == 1, $sformatf("reg_en fell %0d edges after the others", g - g_other));
      end
    end
  end

  // ---- tasks
  // up to n clk32 cycles until output bit i of outs equals v; edges: gated edges taken, -1 if not
  task automatic wait_out(input int i, input logic v, input int n, output int edges);
    int g0;
    g0 = gedges;
    edges = -1;
    for (int k = 0; k <= 2 * n; k++) begin
      if (outs[i] === v) begin
        edges = gedges - g0;
        return;
      end
      @(clk32);
      #0.1;
    end
  endtask

  // within 4 cycles of the end of STOP the clock stops, and stays stopped for 20 with every
  // output low, the synchronisers clear and the model at rest
  task automatic expect_rest(input string tag);
    int g0;
    #(4 * TCK);
    g0 = gedges;
    #(20 * TCK);
    check(gedges == g0, {tag, ": gated clock still running"});
    // the clock may stop only once both synchronisers have sampled low (none kept high in OFF)
    check({en_1, en_2, rdy_1, rdy_2} == 4'b0, {tag, ": clock stopped with a synchroniser high"});
    check(outs === 8'b0 && dut.gclk === 1'b0, $sformatf("%s: outputs %b, gclk %b", tag, outs, dut.gclk));
    check(ready_a === 1'b0 && f_hz == 0.0, $sformatf("%s: model not at rest (ready_a %b, f %.4g Hz)",
                                                      tag, ready_a, f_hz));
  endtask

  // en low half a cycle off the edges; STOP within 2 sync edges and N_STOP cycles, then rest
  task automatic drop_en(input string tag);
    int n;
    @(negedge clk32);
    en = 1'b0;
    wait_out(O_REG, 1'b0, 10, n);
    check(n >= 0, {tag, ": reg_en still high 10 cycles after en fell"});
    expect_rest(tag);
  endtask

  // from t0 (en high, or reset released with en high) to RUN, within the wakeup_time limit; the
  // amplitude at ungating within the wakeup_amplitude limit of its value 20 cycles later;
  // t_on_worst holds the wake-ups from rest
  real t_on_worst = 0.0, amp_err_worst = 0.0;
  task automatic wake(input realtime t0, input string tag, input bit from_rest, output bit ok);
    int  n;
    real t_on, err;
    wait_out(O_OUT, 1'b1, 60, n);
    ok = (n >= 0);
    check(ok, $sformatf("%s: out_en not up 60 cycles after en (outputs %b)", tag, outs));
    if (ok) begin
      t_on = t_out_rise - t0;
      check(t_on <= t_on_max, $sformatf("%s: enable to ungated output %.1f ns (limit %.1f ns)",
                                        tag, t_on, t_on_max));
      if (from_rest && t_on > t_on_worst) t_on_worst = t_on;
      $display("%s: en -> out_en %.2f ns, amplitude %.1f mV, f %.5f GHz", tag, t_on,
               amp_v * 1e3, f_hz * 1e-9);
      #(20 * TCK);
      check(out_en === 1'b1 && amp_v > 0.0, $sformatf("%s: RUN lost within 20 cycles", tag));
      if (amp_v > 0.0) begin
        err = 100.0 * $abs(amp_out_rise - amp_v) / amp_v;
        check(err <= amp_err_max, $sformatf("%s: amplitude at ungating %.1f mV, %.2f %% off %.1f mV",
                                            tag, amp_out_rise * 1e3, err, amp_v * 1e3));
        if (err > amp_err_worst) amp_err_worst = err;
      end
    end
  endtask

  // an en pulse of width w, starting ph ns after a rising clk32 edge: REG at most, then rest
  task automatic pulse(input real ph, input real w, input string tag);
    int d0, o0, g0;
    d0 = det_rises;
    o0 = out_rises;
    @(posedge clk32);
    #(ph);
    g0 = gedges;
    en = 1'b1;
    #(w);
    en = 1'b0;
    #(12 * TCK);
    check(gedges - g0 >= 1, {tag, ": the pulse did not start the gated clock"});
    expect_rest(tag);
    check(det_rises == d0 && out_rises == o0, {tag, ": det_en or out_en rose"});
  endtask

  // ---- stimulus
  bit ok;
  int n, l0, o0, f0;
  realtime t0;
  real t_fault = 0.0;
  real widths[5] = '{0.3, 10.0, 20.0, TCK, 2.0 * TCK};

  initial begin
    nostart = $test$plusargs("nostart");
    if (!$value$plusargs("t_on_max_ns=%f", t_on_max)) begin
      check(0, "no +t_on_max_ns (the wakeup_time row's limit)");
      t_on_max = 0.0;
    end
    if (!$value$plusargs("amp_err_max_pct=%f", amp_err_max)) begin
      check(0, "no +amp_err_max_pct (the wakeup_amplitude row's limit)");
      amp_err_max = 0.0;
    end

    // power-up with unknown flops, reset with en low: outputs known at once, clock blocked
    #1 rst_n = 1'b0;
    // the comparator's threshold as a differential tank peak: twice the model's thr_side (a side),
    // read once the model has read its parameter file
    thr_v = 2.0 * model.thr_side;
    check(thr_v > 0.0, $sformatf("comparator threshold %.4g V", thr_v));
    if (nostart) check(model.gm_scale == 0.0, $sformatf("the model runs with gm_scale %g, not 0",
                                                       model.gm_scale));
    #1 mon_on = 1'b1;
    check(outs === 8'b0, "outputs unknown or high in reset");
    #(4 * TCK);
    check(gedges == 0, "gated clock runs in reset");
    rst_n = 1'b1;
    expect_rest("after reset");

    if (!nostart) begin
      // (a) full wake-ups at four en phases, RUN held, en low in RUN
      for (int ph = 0; ph < 4; ph++) begin
        @(posedge clk32);
        #(ph * TCK / 4 + 0.3);
        t0 = $realtime;
        en = 1'b1;
        wake(t0, $sformatf("wake-up %0d", ph), 1'b1, ok);
        repeat (20) begin
          @(negedge clk32);
          check(!ok || (out_en === 1'b1 && f_hz > 0.0), "RUN lost");
        end
        drop_en($sformatf("en low in RUN %0d", ph));
      end

      // (b) en low in REG, CORE and SETTLE: no RUN
      o0 = out_rises;
      en = 1'b1;
      wait_out(O_REG, 1'b1, 4, n);
      repeat (2) @(posedge dut.gclk);
      l0 = det_rises;
      drop_en("en low in REG");
      check(det_rises == l0, "en low in REG: CORE entered");

      // en falls in CORE's first cycle: STOP two edges later, before a ready_a can be synchronised
      en = 1'b1;
      wait_out(O_DET, 1'b1, N_REG + 6, n);
      check(n >= 0, "en low in CORE: CORE not reached");
      l0 = lvl_rises;
      en = 1'b0;
      wait_out(O_REG, 1'b0, 10, n);
      expect_rest("en low in CORE");
      check(lvl_rises == l0, "en low in CORE: SETTLE entered");

      // en falls just after the edge that first samples ready_a: SETTLE for one cycle, then STOP
      // (clk32's edges lie off the model's grid, so 0.1 ns after an edge ready_a is as sampled)
      en = 1'b1;
      wait_out(O_DET, 1'b1, N_REG + 6, n);
      l0 = lvl_rises;
      for (int k = 0; k < N_TO && ready_a !== 1'b1; k++) begin
        @(posedge clk32);
        #0.1;
      end
      check(ready_a === 1'b1, "en low in SETTLE: no ready_a");
      en = 1'b0;
      wait_out(O_REG, 1'b0, 10, n);
      check(lvl_rises == l0 + 1, "en low in SETTLE: SETTLE not entered");
      expect_rest("en low in SETTLE");
      check(out_rises == o0, "out_en rose after en fell in REG, CORE or SETTLE");

      // en low k cycles after CORE's first edge, k = 0 .. 9: CORE, SETTLE, RUN's first cycles and
      // the edges between them (the monitor: out_en never high with the synchronised en low)
      for (int k = 0; k < 10; k++) begin
        en = 1'b1;
        wait_out(O_DET, 1'b1, N_REG + 6, n);
        check(n >= 0, $sformatf("en low %0d cycles into CORE: CORE not reached", k));
        repeat (k) @(posedge dut.gclk);
        drop_en($sformatf("en low %0d cycles into CORE", k));
      end

      // en high again in STOP's first cycle: STOP runs out to OFF (reg_en falls), then a wake-up
      en = 1'b1;
      wake($realtime, "wake-up before STOP", 1'b1, ok);
      @(negedge clk32);
      en = 1'b0;
      wait_out(O_DET, 1'b0, 6, n);
      check(n >= 0, "en high in STOP: STOP not reached");
      l0 = reg_falls;
      o0 = out_rises;
      #(TCK / 2);
      t0 = $realtime;
      en = 1'b1;
      wake(t0, "en high in STOP", 1'b0, ok);
      check(reg_falls == l0 + 1 && out_rises == o0 + 1,
            "en high in STOP: STOP did not run out to OFF before the new wake-up");
      drop_en("en low after en high in STOP");

      // (c) short en pulses: shorter than a cycle, one and two cycles, at eight phases
      foreach (widths[i])
        for (int p = 0; p < 8; p++)
          pulse(p * TCK / 8 + 0.05, widths[i], $sformatf("pulse %.2f ns at phase %0d", widths[i], p));

      // (d) reset in CORE while the core starts, released with en high: a whole new wake-up
      en = 1'b1;
      wait_out(O_DET, 1'b1, N_REG + 6, n);
      @(posedge dut.gclk);
      #3 rst_n = 1'b0;
      #0.01 check(outs === 8'b0, "reset in CORE did not clear the outputs at once");
      #(4 * TCK);
      check(outs === 8'b0, "outputs in reset");
      rst_n = 1'b1;
      t0 = $realtime;
      wake(t0, "restart after reset in CORE", 1'b1, ok);
      // reset in RUN, released with en low: rest; then a wake-up from rest
      #(5 * TCK) rst_n = 1'b0;
      #0.01 check(outs === 8'b0, "reset in RUN did not clear the outputs at once");
      en = 1'b0;
      #(2 * TCK) rst_n = 1'b1;
      expect_rest("after reset in RUN");
      @(posedge clk32);
      #7;
      t0 = $realtime;
      en = 1'b1;
      wake(t0, "wake-up after reset in RUN", 1'b1, ok);
      drop_en("en low after the reset runs");

      check(stop_from[3:0] == 4'b1111,
            $sformatf("STOP not entered from every state (REG CORE SETTLE RUN: %b)",
                      {stop_from[0], stop_from[1], stop_from[2], stop_from[3]}));
      if (out_rises == 0) amp_on = 0.0;
      $display("t_on_ns = %.2f", t_on_worst);
      $display("amp_err_pct = %.3f", amp_err_worst);
      $display("amp_on_mv = %.1f", amp_on * 1e3);
      $display("f_on_ghz = %.5f", f_on * 1e-9);
      $display("thr_mv = %.1f", thr_v * 1e3);
    end else begin
      // (e) a core that never starts: FAULT after N_TO CORE cycles, ready low; en low in FAULT
      for (int k = 0; k < 2; k++) begin
        f0 = fault_rises;
        @(posedge clk32);
        #(5.0 + 9.0 * k);
        t0 = $realtime;
        en = 1'b1;
        wait_out(O_FAULT, 1'b1, N_REG + N_TO + 8, n);
        check(n >= 0, $sformatf("no FAULT %0d cycles after en", N_REG + N_TO + 8));
        if (n >= 0) $display("fault %0d: en -> fault %.2f ns", k, t_fault_rise - t0);
        repeat (20) begin
          @(negedge clk32);
          check(n < 0 || (fault === 1'b1 && out_en === 1'b0 && ready === 1'b0), "FAULT left");
        end
        drop_en($sformatf("en low in FAULT %0d", k));
        check(fault_rises == f0 + 1, "FAULT not entered once");
      end
      t_fault = t_fault_rise - t0;
      // reset in FAULT, released with en high: a whole new run to FAULT
      en = 1'b1;
      wait_out(O_FAULT, 1'b1, N_REG + N_TO + 8, n);
      #(3 * TCK) rst_n = 1'b0;
      #0.01 check(outs === 8'b0, "reset in FAULT did not clear the outputs at once");
      #(2 * TCK) rst_n = 1'b1;
      f0 = fault_rises;
      wait_out(O_FAULT, 1'b1, N_REG + N_TO + 8, n);
      check(n >= 0 && fault_rises == f0 + 1, "no FAULT after the reset in FAULT");
      drop_en("en low after the reset in FAULT");
      check(out_rises == 0 && lvl_rises == 0, "RUN or SETTLE with a core that never starts");
      check(stop_from[4], "STOP not entered from FAULT");
      $display("t_fault_ns = %.2f", t_fault);
    end

    $display("failures = %0d", failures);
    $finish;
  end

  // a watchdog on simulated time
  initial begin
    #200_000;
    check(0, "time-out at 200 us");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
