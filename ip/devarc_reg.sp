* devarc_reg: Devarc's replica-biased core-supply regulator (upper level, not a cell).
* Ports: vdda vdd vss  regulator rail (1.62-1.98 V), logic rail, ground
*        ibias     pin: 20 uA sunk by the SoC; blocked inside while reg_en is low
*        reg_en    vdd logic: high runs the regulator; low pulls vcore to 0, no static current
*        fast_en   vdd logic: high bypasses the reference filter and boosts the
*                  replica's drive and the amplifier's tail (wake-up only)
*        vcore     core supply out
*        ib_det, ib_comp  5 uA each, sunk from the detector's and comparator's PMOS diodes
* devarc_reg_k is the same regulator with its sense input brought out (vsns, the
* Kelvin point at the core); devarc_reg ties it to vcore. Benches that open the loop
* use devarc_reg_k, so the wiring exists once.
.subckt devarc_reg vdda vdd vss ibias reg_en fast_en vcore ib_det ib_comp
XK vdda vdd vss ibias reg_en fast_en vcore ib_det ib_comp vcore devarc_reg_k
.ends devarc_reg

.subckt devarc_reg_k vdda vdd vss ibias reg_en fast_en vcore ib_det ib_comp vsns
XLE reg_en en en_b vdd vdda vss devarc_lvlshift
XLF fast_en fast fast_b vdd vdda vss devarc_lvlshift
XBI ibias vrep vbn vbnf ib_det ib_comp en en_b fast fast_b vdda vss devarc_bias
XRP vrep fast vss devarc_replica
XRF vrep vref fast fast_b vdda vss devarc_reffilt
XOT vsns vref vg vbn vbnf tail vdda vss devarc_ota
XPS vg vcore en en_b vdda vss devarc_pass
.ends devarc_reg_k
