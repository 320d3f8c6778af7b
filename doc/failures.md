# Design failures met, with cause and fix

Each entry: what failed, its cause, and the fix. Runs are `signoff sim` of the named
bench at the named corner unless said otherwise.

## Core
- **Operating point not found (gmin and source stepping failed), core bench.** Cause: the
  middle node of the series trim MIM pair had no DC path. Fix: 96 kohm rhigh from that
  node to vss (a virtual ground for the differential mode).
- **Tank frequency 2.92 GHz at code 4 with the first trim (20 x 20 um MIMs).** Cause: the
  fixed capacitance was short by about 0.64 pF. Fix: trim MIMs 36.1 x 36.1 um; code 4 at
  mid vtune then gives 2.454 GHz at typical with an ideal 0.86 V supply (scratch run of the
  core alone before the regulator existed).
- **Bank bias node sagged with the code.** Cause: one shared vcore/2 divider fed every
  bit's bias resistor, and each bit that was on loaded it (vcm fell to 0.21 V at code 7),
  so the off bits' switch nodes moved with the code. Fix: one 2 x 200 kohm rhigh divider a
  bit, pulled to vss by a small NMOS only while the bit is on.
- **Power: 2.76 mA oscillating at typical for a 0.9 V core supply (5 mW from vdda for
  the core alone).** Cause: the voltage-limited core draws about its quiescent current
  plus 1.9 mA; a replica at the fixed current density that the start-up margin needs at
  ss 85 C (about 1.8 mA) puts vcore near 1.0 V at typical and the core near 3.8 mA.
  Wider pairs made it worse (512 um pairs drew 4.6 mA at 0.86 V: more crowbar current at
  the swing peaks). Fix: two replica currents, a start-up one (boost, REG and CORE) for the
  margin and a running one at a quarter of it (SETTLE and RUN), which sets vcore near
  0.86 V at typical (2.3-2.4 mA oscillating); the sequencer has a boost output and two
  SETTLE cycles for vcore to fall before ungating.
- **Every transient with the varactor aborts at 85 C ('timestep too small ... dsubw'),
  and .ac gives NaN above about 50 C.** Cause: the kit's sg13_hv_svaricap substrate
  diode model (dsubw) has vj = 0.1 V and no tlevc; ngspice's default temperature law takes
  vj through zero at 52.47 C, where the depletion charge becomes NaN. This is the kit's
  known defect (IHP-Open-PDK issue 1098, fixed upstream by adding tlevc = 1 to that
  diode card, pull request 1099; the kit on this machine, 0.3.0, predates it). Fix: each
  bench that holds the core applies the same one-parameter fix at run time,
  `altermod <path>:dsubw tlevc=1` for both varactor instances, after every reset; the
  MOS varactor itself and every other model stay as the kit gives them.

## Sequencer
- **Icarus has no `ref` task ports.** Fix: the bench indexes the output vector.
- **Reset never acted in Icarus and in d_cosim.** Cause: a declaration-initialised
  rst_n = 0 is no edge, and the d_cosim shim sets every input to 0 before the Verilog
  waits, so every flop stayed unknown. Fix: the bench drops rst_n at 1 ns; the d_cosim
  include ORs rst_n with a 1 ns start-up pulse from an XSPICE d_source.
- **'Timestep too small' at a clk32 edge after a quiet stretch (kit cells).** Cause: the
  default maximum step. Fix: a maximum step of 100 ps (cosim check) or 1 ns (pdown).
- **A failed measurement left states_ok = 1.** Fix: every measurement starts at -1 and
  is checked.
- **yosys merged the out_en and ready flops and left an assign in the netlist.** Fix: a
  kit buffer is inserted for the second port.
- **After the DR-8 change det_en fell two edges after out_en.** Fix: det_en falls on
  entering STOP.
- **The netlist converter renamed a plain net when an escaped name cleaned to the same
  text.** Fix: plain names are reserved first.
