* devarc_fixture: the bench around the Devarc macro without the sequencer, shared by the
* swing, tuning, margin and pnoise decks (each sets the parameters below).
* - rails from bench sources; the divider load and the drivers that stand for the
*   sequencer's flops sit on their own supplies (vdd_div, vdd_l), outside the macro's
*   power;
* - ibias: a 20 uA sink with 10 Mohm in parallel, as the SoC's bias generator;
* - vtune through 10 kohm (the loop filter's source); code pins through 1 kohm with
*   100 ps edges from bench sources;
* - sequencer outputs: bench levels through 1 kohm into kit buffers (sg13g2_buf_1), the
*   cells that stand for the sequencer's output flops; kick: one pulse at 1 ns. The
*   regulator is in its wake-up state by default (fast_en high: reference filter
*   bypassed, amplifier tail boosted), as in the sequencer's CORE state where the kick
*   comes: the running state's slower loop lets vcore sag some 250 mV at slow when the
*   oscillation's load step arrives, and recovers over 100 ns or more, longer than the
*   benches; the DC point is the same (vref = vrep either way);
* - the off-macro 2 nH inductor; each output loaded by two sg13g2_inv_2 inputs, the
*   divider's input stage; ready_a by a kit inverter input (the synchroniser's load).
* Parameters: code (0..7), vt (V), e_reg e_fast e_det e_out (0/1), t_kick (s),
* i_bias (A).
.param code=4 vt=0.6 e_reg=1 e_fast=1 e_det=1 e_out=1 t_kick=2n i_bias=20u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

VVDDA vdda 0 {vdda}
VVDD vdd 0 {vdd}
VVDL vdd_l 0 {vdd}
VVDV vdd_div 0 {vdd}

IBIAS ibias 0 {i_bias}
RBIAS ibias 0 10meg

VVT vt_s 0 {vt}
RVT vt_s vtune 10k

VC0 c0_s 0 {b0*vdd}
RC0 c0_s code0 1k
VC1 c1_s 0 {b1*vdd}
RC1 c1_s code1 1k
VC2 c2_s 0 {b2*vdd}
RC2 c2_s code2 1k

VSRE sre 0 {e_reg*vdd}
VSFE sfe 0 {e_fast*vdd}
VSDE sde 0 {e_det*vdd}
VSOE soe 0 {e_out*vdd}
VSKI ski 0 pulse(0 {vdd} 1n 100p 100p {t_kick} 1)
RSRE sre sre_r 1k
RSFE sfe sfe_r 1k
RSDE sde sde_r 1k
RSOE soe soe_r 1k
RSKI ski ski_r 1k
XFRE s_reg_en sre_r vdd_l 0 sg13g2_buf_1
XFFE s_fast_en sfe_r vdd_l 0 sg13g2_buf_1
XFDE s_det_en sde_r vdd_l 0 sg13g2_buf_1
XFOE s_out_en soe_r vdd_l 0 sg13g2_buf_1
XFKI s_kick ski_r vdd_l 0 sg13g2_buf_1

XL tankp tankn devarc_ind
XDUT vdda vdd 0 ibias vtune code0 code1 code2 tankp tankn outp outn
+ s_reg_en s_fast_en s_kick s_det_en s_out_en ready_a devarc

XLP1 dp1 outp vdd_div 0 sg13g2_inv_2
XLP2 dp2 outp vdd_div 0 sg13g2_inv_2
XLN1 dn1 outn vdd_div 0 sg13g2_inv_2
XLN2 dn2 outn vdd_div 0 sg13g2_inv_2
XLRA dra ready_a vdd_l 0 sg13g2_inv_1
