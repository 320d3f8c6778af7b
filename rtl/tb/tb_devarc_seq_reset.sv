`timescale 1ns / 1ps
// tb_devarc_seq_reset: unknown outputs of devarc_seq from the first reset on
module tb_devarc_seq_reset;
  localparam real TCK = 31.25;

  logic clk32 = 1'b0, rst_n = 1'b1, en = 1'b0, ready_a = 1'b0;
  logic reg_en, fast_en, run_lvl, kick, det_en, out_en, ready, fault;
  int   unknown_outputs = 0, failures = 0;

  devarc_seq dut (.*);

  always #(TCK / 2) clk32 = ~clk32;

  wire [7:0] outs = {reg_en, fast_en, run_lvl, kick, det_en, out_en, ready, fault};

  bit armed = 1'b0;   // from the first reset on
  always #0.25 if (armed) begin
    if ($isunknown(outs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("unknown output %b at %.2f ns", outs, $realtime);
    end
    if (!rst_n && outs !== 8'b0) begin
      failures++;
      if (failures <= 10) $display("output %b in reset at %.2f ns", outs, $realtime);
    end
  end

  initial begin
    // power-up: flops unknown; reset at 3 ns with en low, released in the high phase
    #3 rst_n = 1'b0;
    #0.1 armed = 1'b1;                 // the samples start once the reset has acted
    #(3 * TCK + 2.9) rst_n = 1'b1;
    #(10 * TCK);
    // en high, reset in the middle of CORE
    en = 1'b1;
    wait (det_en === 1'b1);
    #(2 * TCK + 5.0) rst_n = 1'b0;
    #(2 * TCK);
    // release with en high in the low phase, then run to RUN and reset there
    @(negedge clk32) #3 rst_n = 1'b1;
    wait (det_en === 1'b1);
    #100 ready_a = 1'b1;
    wait (ready === 1'b1);
    #(3 * TCK) rst_n = 1'b0;
    ready_a = 1'b0;
    // release with en high in the high phase (the gate's shortened first pulse)
    @(posedge clk32) #4 rst_n = 1'b1;
    #(12 * TCK);
    // a 2 ns reset pulse in REG or CORE, then en low to OFF
    rst_n = 1'b0;
    #2 rst_n = 1'b1;
    #(3 * TCK) en = 1'b0;
    #(20 * TCK);
    // reset with en low while the clock is stopped, and a pulse on en during reset
    rst_n = 1'b0;
    #(TCK) en = 1'b1;
    #10 en = 1'b0;
    #(TCK) rst_n = 1'b1;
    #(20 * TCK);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
