// tb_model: runs the Devarc model at a list of codes, or through a wake-up by the real sequencer
`timescale 1ns / 1ps
module tb_model;
  // +mode=codes: the core at a fixed supply level (the parameter file's levels), kicked, then
  //   each code of +codes=LIST (digits, e.g. 01234567) held 200 ns at vtune +vt=V; prints
  //   f_model_K and amp_model_K per code.
  // +mode=curves: as codes, then held +t_settle_us for the reference filter; then for each code
  //   +npts vtune points from 0 to +vdd, 50 ns each; prints "curve CODE VTUNE F_HZ" lines.
  // +mode=wake: rst_n released at 1 ns, en high from 0, clk32 at 32 MHz into rtl/devarc_seq.sv,
  //   code +code=K, vtune +vt=V; prints f_2us_hz (2 us after en), f_final_hz (at +t_final_us),
  //   settle_ppm, and the sequencer's times (t_ready_ns, t_run_ns, t_fault_ns).
  // A run that cannot give its figures ends with $fatal.
  logic reg_en, fast_en, run_lvl, kick, det_en, out_en, ready_a, ready, fault;
  logic [2:0] code;
  real vtune, vcore, f_hz, amp_v;
  logic clk32 = 1'b0, rst_n, en;   // rst_n and en set at 0 in the initial block: a negedge
  logic seq_reg_en, seq_fast_en, seq_run_lvl, seq_kick, seq_det_en, seq_out_en;
  logic use_seq = 1'b0;

  devarc_model u_model (
    .reg_en(use_seq ? seq_reg_en : reg_en), .fast_en(use_seq ? seq_fast_en : fast_en),
    .run_lvl(use_seq ? seq_run_lvl : run_lvl), .kick(use_seq ? seq_kick : kick),
    .det_en(use_seq ? seq_det_en : det_en), .out_en(use_seq ? seq_out_en : out_en),
    .code(code), .vtune(vtune), .ready_a(ready_a), .vcore(vcore), .f_hz(f_hz), .amp_v(amp_v));

  devarc_seq u_seq (
    .clk32(clk32), .rst_n(rst_n), .en(en), .ready_a(ready_a), .reg_en(seq_reg_en),
    .fast_en(seq_fast_en), .run_lvl(seq_run_lvl), .kick(seq_kick), .det_en(seq_det_en),
    .out_en(seq_out_en), .ready(ready), .fault(fault));

  always #15.625 clk32 = ~clk32;   // 32 MHz

  string mode, codes;
  int    k, npts;
  real   vt, vdd, t_settle_us, t_final_us, f2, ff, t_ready, t_run, t_fault;

  initial begin
    {reg_en, fast_en, run_lvl, kick, det_en, out_en} = '0;
    rst_n = 1'b0;
    en = 1'b0;
    code = 3'd0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode");
    if (!$value$plusargs("vt=%f", vt)) $fatal(1, "tb_model: no +vt");
    vtune = vt;
    if (mode == "codes" || mode == "curves") begin
      if (mode == "codes" && !$value$plusargs("codes=%s", codes)) $fatal(1, "tb_model: no +codes");
      if (mode == "curves") codes = "4";
      // start-up level, kick, running level, fast_en low: the sequencer's order
      reg_en = 1'b1; fast_en = 1'b1; code = codes[0] - "0";
      #300 kick = 1'b1;
      #31.25 kick = 1'b0;
      #300 run_lvl = 1'b1;
      #100 fast_en = 1'b0;
      #500;
    end
    if (mode == "curves") begin
      if (!$value$plusargs("t_settle_us=%f", t_settle_us)) $fatal(1, "tb_model: no +t_settle_us");
      if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb_model: no +vdd");
      if (!$value$plusargs("npts=%d", npts) || npts < 2) $fatal(1, "tb_model: no +npts");
      #(t_settle_us * 1000.0);
      for (int c = 0; c < 8; c++) begin
        code = c[2:0];
        for (int j = 0; j < npts; j++) begin
          vtune = vdd * j / (npts - 1);
          #50;
          if (f_hz <= 0.0) $fatal(1, "tb_model: code %0d at vtune %.3f V not oscillating", c, vtune);
          $display("curve %0d %.4f %.9e", c, vtune, f_hz);
        end
      end
      $display("vcore_model = %.6f", vcore);
      $finish;
    end else if (mode == "codes") begin
      for (int i = 0; i < codes.len(); i++) begin
        k = codes[i] - "0";
        if (k < 0 || k > 7) $fatal(1, "tb_model: bad code %s", codes);
        code = k[2:0];
        #200;
        if (f_hz <= 0.0) $fatal(1, "tb_model: code %0d not oscillating", k);
        $display("f_model_%0d = %.9e", k, f_hz);
        $display("amp_model_%0d = %.6f", k, amp_v);
      end
      $display("vcore_model = %.6f", vcore);
      $finish;
    end else if (mode == "wake") begin
      use_seq = 1'b1;
      if (!$value$plusargs("code=%d", k)) $fatal(1, "tb_model: no +code");
      code = k[2:0];
      if (!$value$plusargs("t_final_us=%f", t_final_us)) t_final_us = 40.0;
      t_ready = -1.0; t_run = -1.0; t_fault = -1.0;
      en = 1'b1;
      #1 rst_n = 1'b1;
      #1999;
      f2 = f_hz;
      #(t_final_us * 1000.0 - 2000.0);
      ff = f_hz;
      if (t_fault >= 0.0) $fatal(1, "tb_model: the sequencer went to FAULT at %.1f ns", t_fault);
      if (t_run < 0.0 || t_run > 2000.0) $fatal(1, "tb_model: no RUN within 2 us (t_run %.1f)", t_run);
      if (f2 <= 0.0 || ff <= 0.0) $fatal(1, "tb_model: not oscillating (%g, %g Hz)", f2, ff);
      $display("t_ready_ns = %.3f", t_ready);
      $display("t_run_ns = %.3f", t_run);
      $display("f_2us_hz = %.9e", f2);
      $display("f_final_hz = %.9e", ff);
      $display("vcore_final_v = %.6f", vcore);
      $display("amp_final_v = %.6f", amp_v);
      $display("settle_ppm = %.3f", (f2 > ff ? f2 - ff : ff - f2) / ff * 1e6);
      $finish;
    end else
      $fatal(1, "tb_model: unknown +mode=%s", mode);
  end

  always @(posedge ready) if (t_ready < 0.0) t_ready = $realtime;
  always @(posedge seq_out_en) if (t_run < 0.0) t_run = $realtime;
  always @(posedge fault) if (t_fault < 0.0) t_fault = $realtime;
endmodule
