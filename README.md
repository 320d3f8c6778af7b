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

RESULTS_TABLE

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
