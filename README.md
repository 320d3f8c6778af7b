# Devarc

Devarc is a 2.4 GHz LC oscillator hard macro for a Bluetooth Low Energy radio on IHP
SG13G2: a tail-less complementary cross-coupled core (sg13_lv NMOS and PMOS pairs) run
from a replica-biased core supply held near Vthn + |Vthp|, so that each pair conducts
only near the swing peaks; a 3-bit cap_cmim band bank and an sg13_hv_svaricap varactor
pair for tuning; AC-coupled self-biased output buffers loaded by the divider's input
stage; a peak detector and comparator that raise ready; and a SystemVerilog sequencer on
a 32 MHz clock. The 2 nH, Q = 10 tank inductor sits outside the macro.

```
 vdda 1.62-1.98 V                                           vdd 1.08-1.32 V
   |                                                             |
 ibias 20u ->[bias]--i_rep (boost)-->[replica]--vrep->[ref filter]--vref-->(-)
   |           +--tail---------------------------------------->[ota hv 5T]--vg-->[pass hv PMOS]--vcore
   |                                                            (+)<------------------------+  Cdec
 reg_en,fast_en,boost <-[level shifters]<-+                tankp o--[core: NMOS+PMOS pairs,-+
                                          |                tankn o   cmim bank, varactor, kick]
 clk32 -[pin gate]-[sequencer SV]--kick, det_en, out_en           |  L 2 nH, Q 10 (off-macro)
 rst_n, en ------^        ^                                       v
                 ready_a <-[comp]<-vpk/vrf-[peak detector]<-tank  [buffer x2] --> outp, outn
   code[2:0] -> bank switches, vtune (10 kohm source) -> varactor wells
```

## Set up and run

On a fresh machine with the tools of this kind (ngspice 45, Icarus Verilog 13, yosys,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make typical     # every bench at the typical corner, then the results table
    make test        # CI: build, tool and logic tests, then signoff run signoff/devarc.toml

`make corners` runs every bench at slow and fast; `make mc N=500` runs the mismatch rows
at slow (-40 and 85 C) with N samples and records the results, failures too, in
`doc/mc_results.md`. `.ci/run` installs what CI needs and runs `make test`.

## Sign-off

The project is judged by `signoff`, the machine's sign-off command, a tool this project
needs: `signoff run signoff/devarc.toml` runs the benches at the locked corners (typical
tt 1.2/1.8 V 27 C; slow ss 1.08/1.62 V -40 C with res, cap wcs; fast ff 1.32/1.98 V 85 C
with bcs) with mismatch where the specification asks, and holds each figure to
`signoff/devarc.limits.toml`, the specification's limits, copied unchanged. Only its last
line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`, which CI prints. The project's own rows (cases of the design review)
are in `signoff/devarc.toml`.

## Results

All figures below come from the schematic (transistors with the kit's models, estimated
wire loads; nothing is drawn or extracted yet), from the CI run of `make test`
(`signoff run signoff/devarc.toml`) on 2026-12-23 on a clean clone at the typical, slow
and fast corners; "worst" is the worst over corners (and codes or mismatch samples where
the row has them). The block rows of the buffer and detector come from `signoff sim` of
benches/buffer.sp and benches/detect.sp on the same day.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| wake-up time, enable to ungated output | <= 600 ns | 480.3 ns | slow | met |
| amplitude at ungating against final | <= 10 % | 0.44 % | slow | met |
| function_typical: f at the divider input, code 4, mid vtune | 2.400-2.4835 GHz | 2.4421 GHz | typical | met |
| output swing at the divider input | >= 80 % of vdd | 106.2 % | fast | met |
| power, both rails, typical | <= 5.5 mW | 7.62 mW | typical | missed (pending) |
| power-down current | <= 2 uA | 1.02 uA | fast | met |
| power-down current after short en pulses (own row) | <= 2 uA | 1.04 uA | fast | met |
| differential tank swing, every code | >= 500 mV | 1732 mV | fast code 7 | met |
| lowest frequency reached | <= 2.400 GHz | 2.415 GHz | fast | missed (pending) |
| highest frequency reached | >= 2.4835 GHz | 2.600 GHz | slow | met |
| least overlap of adjacent codes | >= 0.5 % | 0.63 % | slow | met |
| phase noise at 1 MHz (estimate) | <= -106 dBc/Hz | -10.5 dBc/Hz (not physical: the ISF extraction failed there); the other points -101.9 to -108.2 | fast code 0 | missed (pending) |
| phase noise at 1 MHz, typical (stretch) | <= -114 dBc/Hz | -101.9 dBc/Hz | typical code 0 | missed (stretch, gates nothing) |
| start-up margin (gmn+gmp)Rp/2, 30 samples | >= 2.5 | 2.70 | slow 85 C | met |
| core supply against replica, 30 samples | <= 20 mV | 14.8 mV | slow 85 C | met |
| oscillates, 30 samples | >= 100 mV | 2176 mV | slow 85 C | met |
| regulator phase margin (worst of .ac and oscillating, running and wake-up) | >= 45 deg | 57.9 deg | fast | met |
| replica start-up from a dead start | <= 300 ns | 213.6 ns | slow | met |
| buffer start-up | <= 300 ns | 206.7 ns | slow | met |
| peak voltage on the core's lv devices, code 0, vdd 1.08/1.32 V (own row) | <= 1.32 V | 1.30 V | slow | met |
| model settling, model agreement, logic bench, reset test, flow rows | | not built | | pending |

Block benches (signoff sim, 2026-12-23): buffers 0.48 mW for both at typical (0.36 slow,
0.66 fast), input load 11 fF (6-18 fF), output swing 100-107 % of vdd; detector and
comparator 21 uA, ready_a 6-7 ns after full amplitude, threshold 120-139 mV a side, no
false ready. Top at typical: 3.97 mA from vdda while oscillating (the core about 3.9 mA,
DR-3). The sequencer's Icarus benches (RTL and gate level) report failures = 0 and
unknown_outputs = 0.

CPU: the whole CI run took 14.1 minutes on 8 cores (109 CPU-minutes), of which each
oscillation point of the macro takes 10-20 s of one thread, top 7 minutes, pnoise about 3
minutes a code and corner, tuning about 5 minutes a corner, pdown 3 minutes.

## Layout of the repository

| folder | holds |
|---|---|
| ip/ | one SPICE subcircuit a block (sizes explained beside the devices), the upper levels devarc_reg.sp and devarc.sp, wire_loads.sp, the inductor model |
| rtl/ | the sequencer, its Icarus benches (rtl/tb), its yosys script and rtl/seq.mk |
| benches/ | one ngspice deck a bench, named as in the limits file; shared fixture and the d_cosim include |
| tools/ | the phase-noise estimator (pnoise.py), the gate-level netlist converter (gl2spice.py) |
| tests/ | tests of tools/ |
| signoff/ | devarc.toml, the copied limits, pending |
| doc/ | design_review.rst, failures.md, datasheet plots |

## Notes

- Phase noise is an estimate and says so: the impulse sensitivity function from charge
  injections in one transient, noise densities from .noise at frozen points of the cycle
  (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators",
  sections III-IV); see `tools/pnoise.py`.
- The kit's varactor model fails above 52 C in ngspice (its substrate diode's junction
  potential goes through zero); every bench with the core applies the kit's upstream fix
  (tlevc = 1 on that diode) at run time: see `doc/failures.md`.
- Every figure here comes from schematic simulation (transistors with the kit's models,
  estimated wire loads); nothing is drawn or extracted yet.
- What is not met or not built stands in `signoff/pending` with its figure and reason;
  the design failures met on the way are in `doc/failures.md`, the design review's rows in
  `doc/design_review.rst`.
- The block benches buffer, detect and seq_cosim_check have no row of their own, so
  `signoff run` leaves them out; `make typical` and `make corners` run them.
- benches/pdown_run.sp (power-down current after a full wake-up) is built but too slow
  for CI; it stands in `signoff/pending`.
