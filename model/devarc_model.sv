// devarc_model: real-number model of the Devarc oscillator macro (tank, core supply, start-up, detector)
`timescale 1ns / 1ps
module devarc_model (
  input  logic       reg_en, fast_en, run_lvl, kick, det_en, out_en,
  input  logic [2:0] code,
  input  real        vtune,     // V
  output logic       ready_a,   // comparator output: amplitude above threshold while det_en high
  output real        vcore,     // V, regulated core supply
  output real        f_hz,      // Hz, 0 while the core is not oscillating
  output real        amp_v      // V, differential peak amplitude of tankp - tankn
);

  // ---------------------------------------------------------------------------------------------
  // Parameters. The defaults are the typical corner (tt, 1.2/1.8 V, 27 C) as benches/model.sh
  // fitted them; +devarc_params=FILE replaces any of them ("name value" lines, # comments). An
  // unknown name or an unreadable file stops the simulation. out_en gates the buffers only: it
  // moves nothing in here.
  // ---------------------------------------------------------------------------------------------
  localparam real PI   = 3.14159265358979;
  localparam real STEP = 1.0;              // ns, update step of the model's state
  localparam int  NSUB = 10;               // regulator substeps a step: 0.1 ns << 1/p2 (>= 2 ns)
  localparam int  NCV  = 41;               // points of the varactor's C-V table
  localparam int  NTH  = 32;               // points of the describing-function integral

  // tank inductor (ip/devarc_ind.sp)
  real l_tank    = 2.0e-9;       // H
  real rs_tank   = 3.07;         // ohm, series
  // tank capacitance, differential: .ac of the extracted core at rest with the tank's other loads
  // (buffers, detector, wires), Im(Y)/omega at 2.4 GHz, at the running level of a replica stack
  // (model/blocks_ac.sp)
  real c_fix     = 1.716e-12;    // F, code 0 at the floor of the vtune sweep
  real c_unit    = 5.81e-14;     // F, one bank unit's on-off step, from bit 0 (code 1 - code 0);
                                 //    bit k is 2^k units
  real dc_ls     = 5.185e-14;    // F, large-signal offset from the oscillation point
                                 //    (code 4, vtune = vdd/2 - 0.25 V; model/osc_point.sp)
  real dcdv      = 9.854e-14;    // F/V, dC/dvcore of the core at rest besides the varactor
                                 //    (.ac at the running level +- 10 mV)
  real dcdv_ls   = 3.689e-13;    // F/V, large-signal dC/dvcore besides the above (the fit point
                                 //    once more with vcore 20 mV higher)
  real vcore_fit = 0.8809;       // V, vcore of the .ac points
  real kmid      = 0.4915;       // V/V, tank mid level / vcore (.op of the core at rest)
  // varactor: differential C above c_fix against its gate-to-well voltage v = vmid - vtune,
  // from cv_vmin in steps of cv_dv (.ac over vtune, code 0); cvar_N names point N
  real cv_vmin   = -1.567;       // V
  real cv_dv     = 0.06333;      // V
  real cvar [0:NCV-1] = '{     // F
    0.0000e+00, 2.0875e-15, 4.2933e-15, 6.6425e-15, 9.1367e-15, 1.1807e-14,
    1.4675e-14, 1.7742e-14, 2.1070e-14, 2.4670e-14, 2.8587e-14, 3.2887e-14,
    3.7590e-14, 4.2870e-14, 4.8722e-14, 5.5342e-14, 6.2877e-14, 7.1471e-14,
    8.1425e-14, 9.2656e-14, 1.0521e-13, 1.1849e-13, 1.3189e-13, 1.4463e-13,
    1.5637e-13, 1.6678e-13, 1.7610e-13, 1.8433e-13, 1.9159e-13, 1.9799e-13,
    2.0354e-13, 2.0842e-13, 2.1263e-13, 2.1632e-13, 2.1955e-13, 2.2239e-13,
    2.2491e-13, 2.2714e-13, 2.2914e-13, 2.3093e-13, 2.3255e-13};
  // swing: voltage-limited, A = k_sw vcore (Rp / rp_fit)^a_rp, Rp the coil's parallel loss
  // (differential peak; the oscillation point, and once more with a resistor across the tank)
  real k_sw      = 1.017;        // V/V
  real rp_fit    = 300.1;        // ohm, the coil's Rp at the oscillation point's frequency
  real a_rp      = 0.1207;       // exponent of the swing's dependence on Rp
  // the tank's net negative conductance, differential, at rest (-Re(Y) at 2.4 GHz: the pairs less
  // the core's and the loads' losses), at the start-up and the running level; below v_gm_on the
  // pairs do not conduct
  real gneg_s    = 0.01339;      // S
  real gneg_r    = 0.00536;      // S
  real v_gm_on   = 0.3;          // V (estimate: well below the running level at every corner)
  real gm_scale  = 1.0;          // scales the net negative conductance; 0: the core never starts
  real a_kick    = 0.015;        // V, differential ring from the kick's edge (estimate:
                                 //     (vcore/2) / 1 kohm x sqrt(L / C_tot))
  real a_osc     = 0.05;         // V, least amplitude called oscillating (half the oscillates
                                 //     row's 100 mV peak to peak)
  // regulator and reference: .op of devarc_bias, devarc_replica, devarc_reffilt, devarc_ota and
  // devarc_pass in each state (model/ref_op.sp)
  real v_start   = 1.021;        // V, start-up replica, the reference while run_lvl is low
  real vrr_fast  = 0.8827;       // V, running replica with its wake-up units (fast_en high)
  real vrr_run   = 0.8837;       // V, running replica alone (fast_en low)
  real v_ofs     = 0.000156;     // V, vcore - vref of the closed loop, running state
  real tau_fil   = 7553.0;       // ns, the reference filter's R C (.ac of the running state)
  // stated from other benches at each corner (model/stated.txt names the bench and figure)
  real tau_byp   = 19.36;        // ns, filter node in bypass: startup t_vfil_ns / ln(vrr / 2 mV)
  // the loop's crossing and phase margin with the core oscillating, in the sequencer's states:
  // wake (fast_en high, start-up level), settle (fast_en high, running level), run (fast_en low)
  real fc_wake   = 1.948e7;      // Hz, ldo_loop ugf_osc_wake_mhz
  real pm_wake   = 53.33;        // deg, ldo_loop pm_osc_wake_deg
  real fc_settle = 2.0e7;        // Hz, ldo_loop ugf_osc_settle_mhz
  real pm_settle = 52.12;        // deg, ldo_loop pm_osc_settle_deg
  real fc_run    = 7.166e6;      // Hz, ldo_loop ugf_osc_run_mhz
  real pm_run    = 72.07;        // deg, ldo_loop pm_osc_run_deg
  real t_vcore   = 142.7;        // ns, dead start to within 20 mV: startup t_vcore_ns
  real thr_side  = 0.13;         // V, amplitude a side at which ready_a rises: detect thr_mv
  real t_det     = 6.412;        // ns, detection time: detect t_detect_ns
  real t_clr     = 23.61;        // ns, clearing time: detect t_clear_ns
  real tau_off   = 20.0;         // ns, vcore discharge after reg_en falls (estimate)

  // ---------------------------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------------------------
  function automatic bit set_param(input string name, input real v);
    int idx;
    set_param = 1'b1;
    if      (name == "l_tank"   ) l_tank    = v;
    else if (name == "rs_tank"  ) rs_tank   = v;
    else if (name == "c_fix"    ) c_fix     = v;
    else if (name == "c_unit"   ) c_unit    = v;
    else if (name == "dc_ls"    ) dc_ls     = v;
    else if (name == "dcdv"     ) dcdv      = v;
    else if (name == "dcdv_ls"  ) dcdv_ls   = v;
    else if (name == "vcore_fit") vcore_fit = v;
    else if (name == "kmid"     ) kmid      = v;
    else if (name == "cv_vmin"  ) cv_vmin   = v;
    else if (name == "cv_dv"    ) cv_dv     = v;
    else if (name == "k_sw"     ) k_sw      = v;
    else if (name == "rp_fit"   ) rp_fit    = v;
    else if (name == "a_rp"     ) a_rp      = v;
    else if (name == "gneg_s"   ) gneg_s    = v;
    else if (name == "gneg_r"   ) gneg_r    = v;
    else if (name == "v_gm_on"  ) v_gm_on   = v;
    else if (name == "gm_scale" ) gm_scale  = v;
    else if (name == "a_kick"   ) a_kick    = v;
    else if (name == "a_osc"    ) a_osc     = v;
    else if (name == "v_start"  ) v_start   = v;
    else if (name == "vrr_fast" ) vrr_fast  = v;
    else if (name == "vrr_run"  ) vrr_run   = v;
    else if (name == "v_ofs"    ) v_ofs     = v;
    else if (name == "tau_fil"  ) tau_fil   = v;
    else if (name == "tau_byp"  ) tau_byp   = v;
    else if (name == "t_vcore"  ) t_vcore   = v;
    else if (name == "fc_wake"  ) fc_wake   = v;
    else if (name == "pm_wake"  ) pm_wake   = v;
    else if (name == "fc_settle") fc_settle = v;
    else if (name == "pm_settle") pm_settle = v;
    else if (name == "fc_run"   ) fc_run    = v;
    else if (name == "pm_run"   ) pm_run    = v;
    else if (name == "thr_side" ) thr_side  = v;
    else if (name == "t_det"    ) t_det     = v;
    else if (name == "t_clr"    ) t_clr     = v;
    else if (name == "tau_off"  ) tau_off   = v;
    else if ($sscanf(name, "cvar_%d", idx) == 1 && idx >= 0 && idx < NCV
             && name == $sformatf("cvar_%0d", idx))
      cvar[idx] = v;
    else
      set_param = 1'b0;
  endfunction

  task automatic read_params();
    string fname, line, name;
    int    fd, n;
    real   v;
    if (!$value$plusargs("devarc_params=%s", fname)) return;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "devarc_model: cannot open parameter file %s", fname);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      name = "";
      n = $sscanf(line, "%s %f", name, v);
      if (n <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (n != 2) $fatal(1, "devarc_model: %s: unreadable line: %s", fname, line);
      if (!set_param(name, v)) $fatal(1, "devarc_model: %s: unknown parameter %s", fname, name);
    end
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------------------------------------
  // Tank
  // ---------------------------------------------------------------------------------------------
  // varactor's small-signal C above c_fix at gate-to-well voltage v (linear between the table's
  // points, flat beyond its ends)
  function automatic real c_var(input real v);
    real x;
    int  i;
    x = (v - cv_vmin) / cv_dv;
    if (x <= 0.0) return cvar[0];
    if (x >= NCV - 1) return cvar[NCV-1];
    i = $rtoi(x);
    return cvar[i] + (x - i) * (cvar[i+1] - cvar[i]);
  endfunction

  // describing function over the swing: each gate moves by a about its mid level v0
  //   C_eff = (1/pi) int_0^{2 pi} C(v0 + a cos th) sin^2 th d th   (midpoint rule, NTH points)
  function automatic real c_var_eff(input real v0, input real a);
    real s, th;
    s = 0.0;
    for (int k = 0; k < NTH; k++) begin
      th = 2.0 * PI * (k + 0.5) / NTH;
      s += c_var(v0 + a * $cos(th)) * $sin(th) * $sin(th);
    end
    return s * 2.0 / NTH;
  endfunction

  // binary bank: bit k switches 2^k units in
  function automatic real c_bank(input logic [2:0] c);
    real s;
    s = 0.0;
    for (int k = 0; k < 3; k++)
      if (c[k]) s += (1 << k) * c_unit;
    return s;
  endfunction

  // C_tot = C_fix + C_bank(code) + C_var,eff(vmid - vtune, A/2) + dC_ls
  //         + (dC/dvcore + dC_ls/dvcore) (vcore - vcore_fit)
  function automatic real c_total(input logic [2:0] c, input real vt, input real vc, input real a);
    return c_fix + c_bank(c) + c_var_eff(kmid * vc - vt, a / 2.0) + dc_ls
         + (dcdv + dcdv_ls) * (vc - vcore_fit);
  endfunction

  // f = (1/2 pi) sqrt(1/(L C_tot) - (R_s/L)^2): Im(Y) = 0 of C_tot across L in series with R_s
  function automatic real f_tank(input real ct);
    real w2;
    w2 = 1.0 / (l_tank * ct) - (rs_tank / l_tank) ** 2;
    return (w2 > 0.0) ? $sqrt(w2) / (2.0 * PI) : 0.0;
  endfunction

  // first-order step of x towards target over dt
  function automatic real relax(input real x, input real target, input real tau_ns, input real dt);
    return target + (x - target) * $exp(-dt / tau_ns);
  endfunction

  // ---------------------------------------------------------------------------------------------
  // State, updated every STEP ns
  // ---------------------------------------------------------------------------------------------
  real vfil;          // V, reference filter's capacitor
  real vref;          // V, the amplifier's reference
  real dvc;           // V/ns, dvcore/dt while the loop regulates
  real amp;           // V, differential peak amplitude
  real ct, fr, rp, gex, sigma, asat, wu, p2, kl, h;
  real t_above;       // ns, detector input above threshold
  real t_below;       // ns, below it, while ready_a is high
  logic waking;       // dead start: vcore not yet within 20 mV of the reference
  logic kick_q;

  initial begin
    read_params();
    vcore   = 0.0;
    vfil    = 0.0;
    vref    = 0.0;
    dvc     = 0.0;
    amp     = 0.0;
    f_hz    = 0.0;
    amp_v   = 0.0;
    ready_a = 1'b0;
    t_above = 0.0;
    t_below = 0.0;
    waking  = 1'b1;
    kick_q  = 1'b0;
    fr      = 2.4e9;
  end

  always #(STEP) begin
    // reference filter: bypassed while fast_en is high, it follows the running replica with
    // its wake-up units; with fast_en low it relaxes to the running replica through R C
    if (!reg_en)      vfil = relax(vfil, 0.0, tau_byp, STEP);
    else if (fast_en) vfil = relax(vfil, vrr_fast, tau_byp, STEP);
    else              vfil = relax(vfil, vrr_run, tau_fil, STEP);
    vref = run_lvl ? vfil + v_ofs : v_start;

    // regulator. Dead start: vcore rises to within 20 mV in t_vcore (first order). Then the
    // loop L(s) = K / (s (1 + s/p2)), crossing w_u, phase margin PM: p2 = w_u tan(PM),
    // K = w_u sqrt(1 + (w_u/p2)^2); closed: v''/p2 + v' + K v = K vref
    if (!reg_en) begin
      vcore  = relax(vcore, 0.0, tau_off, STEP);
      dvc    = 0.0;
      waking = 1'b1;
    end else if (waking) begin
      vcore = relax(vcore, vref, t_vcore / $ln((vref > 0.05 ? vref : 0.05) / 0.02), STEP);
      if ($abs(vcore - vref) < 0.02) waking = 1'b0;
    end else begin
      wu = 2.0 * PI * 1e-9 * (!fast_en ? fc_run : run_lvl ? fc_settle : fc_wake);   // rad/ns
      p2 = wu * $tan(PI / 180.0 * (!fast_en ? pm_run : run_lvl ? pm_settle : pm_wake));
      kl = wu * $sqrt(1.0 + (wu / p2) ** 2);
      h  = STEP / NSUB;
      for (int i = 0; i < NSUB; i++) begin
        dvc   += h * p2 * (kl * (vref - vcore) - dvc);
        vcore += h * dvc;
      end
    end

    // envelope: dA/dt = sigma A (1 - A / A_sat), sigma = G_ex / (2 C_tot),
    // A_sat = k_sw vcore (R_p / rp_fit)^a_rp, solved exactly over the step; G_ex = gm_scale G_neg
    // - 1/R_p, R_p the coil's parallel loss at the last step's frequency. The kick's edge seeds
    // the ring it excites.
    ct = c_total(code, vtune, vcore, amp);
    rp = ((2.0 * PI * fr * l_tank) ** 2 + rs_tank ** 2) / rs_tank;
    if (vcore > v_gm_on) gex = gm_scale * (run_lvl ? gneg_r : gneg_s) - 1.0 / rp;
    else                 gex = -1.0 / rp;
    sigma = gex / (2.0 * ct) * 1e-9;   // 1/ns
    asat  = k_sw * vcore * (rp / rp_fit) ** a_rp;
    if (kick && !kick_q && vcore > v_gm_on && amp < a_kick) amp = a_kick;
    kick_q = kick;
    if (sigma > 0.0 && asat > 0.0 && amp > 0.0)
      amp = asat / (1.0 + (asat / amp - 1.0) * $exp(-sigma * STEP));
    else
      amp = amp * $exp(sigma * STEP);
    if (amp < 1e-9) amp = 0.0;

    // the tank at the new amplitude
    fr    = f_tank(c_total(code, vtune, vcore, amp));
    amp_v = amp;
    f_hz  = (amp >= a_osc) ? fr : 0.0;

    // detector and comparator: ready_a after t_det above threshold, clears after t_clr below
    if (!det_en) begin
      ready_a = 1'b0;
      t_above = 0.0;
      t_below = 0.0;
    end else if (amp > 2.0 * thr_side) begin
      t_above += STEP;
      t_below  = 0.0;
      if (t_above >= t_det) ready_a = 1'b1;
    end else begin
      t_above = 0.0;
      t_below += STEP;
      if (t_below >= t_clr) ready_a = 1'b0;
    end
  end

endmodule
