`timescale 1ns / 1ps
// devarc_seq: power-up sequencer of the Devarc oscillator macro
module devarc_seq #(
  parameter int N_REG  = 8,   // REG cycles: the regulator settles in 214 ns at slow (startup)
  parameter int N_TO   = 16,  // CORE cycles before FAULT
  parameter int N_SET  = 2,   // SETTLE cycles: vcore and the amplitude reach the running level
  parameter int N_STOP = 3    // STOP cycles (>= 2): det_en, then reg_en fall one cycle apart
) (
  input  logic clk32,
  input  logic rst_n,
  input  logic en,
  input  logic ready_a,
  output logic reg_en,
  output logic fast_en,
  output logic run_lvl,
  output logic kick,
  output logic det_en,
  output logic out_en,
  output logic ready,
  output logic fault
);

  localparam logic [2:0] S_OFF    = 3'd0;
  localparam logic [2:0] S_REG    = 3'd1;
  localparam logic [2:0] S_CORE   = 3'd2;
  localparam logic [2:0] S_SETTLE = 3'd3;
  localparam logic [2:0] S_RUN    = 3'd4;
  localparam logic [2:0] S_STOP   = 3'd5;
  localparam logic [2:0] S_FAULT  = 3'd6;

  // the counter counts 0 .. N-1 in a timed state
  localparam int CM1  = (N_REG > N_TO) ? N_REG : N_TO;
  localparam int CM2  = (N_SET > N_STOP) ? N_SET : N_STOP;
  localparam int CMAX = (CM1 > CM2) ? CM1 : CM2;
  localparam int CW   = (CMAX > 4) ? $clog2(CMAX) : 2;

  localparam logic [CW-1:0] C_REG  = CW'(N_REG - 1);
  localparam logic [CW-1:0] C_TO   = CW'(N_TO - 1);
  localparam logic [CW-1:0] C_SET  = CW'(N_SET - 1);
  localparam logic [CW-1:0] C_STOP = CW'(N_STOP - 1);

  // pin clock gate
  (* keep *) logic gclk;   // gated clock; kept by name for the testbenches and the netlist
  logic clk_off;           // 1: clock stopped
  logic clk_on;
  logic en_seen_n;         // 0: en was high since the previous falling edge of gclk
  logic arst_n;            // asynchronous clear of clk_off and en_seen_n: en high or reset
  logic idle;

  assign clk_on = ~clk_off;
  assign arst_n = rst_n & ~en;

  // clk32 runs in power-down: the one gate on it; clk32 on A, the top of the NMOS stack
  sg13g2_and3_1 u_pin_gate (.X(gclk), .A(clk32), .B(rst_n), .C(clk_on));

  // opens at once on en high or reset; closes only on a falling gclk edge, so no gated pulse is
  // cut short; en_seen_n, not clk_off, takes a clear released near that edge
  always_ff @(negedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      en_seen_n <= 1'b0;
      clk_off   <= 1'b0;
    end else begin
      en_seen_n <= 1'b1;
      clk_off   <= idle & en_seen_n;
    end
  end

  // synchronisers
  logic en_s1, en_s;     // en, two flops
  logic rdy_s1, rdy_s;   // ready_a, two flops, held low while the detector is off

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      en_s1  <= 1'b0;
      en_s   <= 1'b0;
      rdy_s1 <= 1'b0;
      rdy_s  <= 1'b0;
    end else begin
      en_s1  <= en;
      en_s   <= en_s1;
      rdy_s1 <= ready_a & det_en;
      rdy_s  <= rdy_s1;
    end
  end

  // state machine: an en_s low sends every state but OFF to STOP
  logic [2:0]    st, st_d;
  logic [CW-1:0] cnt, cnt_d;

  always_comb begin
    st_d = st;
    case (st)
      S_OFF:    if (en_s) st_d = S_REG;
      S_REG:    if (!en_s) st_d = S_STOP;
                else if (cnt == C_REG) st_d = S_CORE;
      S_CORE:   if (!en_s) st_d = S_STOP;
                else if (rdy_s) st_d = S_SETTLE;
                else if (cnt == C_TO) st_d = S_FAULT;
      S_SETTLE: if (!en_s) st_d = S_STOP;
                else if (cnt == C_SET) st_d = S_RUN;
      S_RUN:    if (!en_s) st_d = S_STOP;
      S_STOP:   if (cnt == C_STOP) st_d = S_OFF;
      S_FAULT:  if (!en_s) st_d = S_STOP;
      default:  st_d = S_STOP;
    endcase
    // the counter runs in the timed states and rests at 0 elsewhere (no toggling in OFF)
    if (st_d != st || st_d == S_OFF || st_d == S_RUN || st_d == S_FAULT) cnt_d = '0;
    else cnt_d = cnt + 1'b1;
  end

  // the clock may stop: sampled on the falling edge, half a cycle after the flops moved
  assign idle = (st == S_OFF) & ~en_s1 & ~en_s & ~rdy_s1 & ~rdy_s;

  // registered outputs
  logic stop_d;
  logic reg_en_d, fast_en_d, run_lvl_d, kick_d, det_en_d, run_d, fault_d;

  always_comb begin
    stop_d    = (st_d == S_STOP);
    // shutdown order, one edge apart: out_en/ready (on the edge where en_s falls, still in RUN),
    // det_en (entering STOP), reg_en (second STOP edge); the rest of STOP is all low
    reg_en_d  = (st_d == S_REG) | (st_d == S_CORE) | (st_d == S_SETTLE) | (st_d == S_RUN)
              | (st_d == S_FAULT) | (stop_d & reg_en & (cnt_d == '0));
    fast_en_d = (st_d == S_REG) | (st_d == S_CORE) | (st_d == S_SETTLE);
    // the amplifier's reference at the running level from SETTLE on; falls entering STOP
    run_lvl_d = (st_d == S_SETTLE) | (st_d == S_RUN);
    kick_d    = (st_d == S_CORE) & (st != S_CORE);
    det_en_d  = (st_d == S_CORE) | (st_d == S_SETTLE) | (st_d == S_RUN) | (st_d == S_FAULT);
    run_d     = (st_d == S_RUN) & en_s1;   // only with the en_s of the same edge
    fault_d   = (st_d == S_FAULT);
  end

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      st      <= S_OFF;
      cnt     <= '0;
      reg_en  <= 1'b0;
      fast_en <= 1'b0;
      run_lvl <= 1'b0;
      kick    <= 1'b0;
      det_en  <= 1'b0;
      out_en  <= 1'b0;
      ready   <= 1'b0;
      fault   <= 1'b0;
    end else begin
      st      <= st_d;
      cnt     <= cnt_d;
      reg_en  <= reg_en_d;
      fast_en <= fast_en_d;
      run_lvl <= run_lvl_d;
      kick    <= kick_d;
      det_en  <= det_en_d;
      out_en  <= run_d;
      ready   <= run_d;
      fault   <= fault_d;
    end
  end

endmodule
