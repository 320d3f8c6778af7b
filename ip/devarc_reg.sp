* devarc_reg: replica-biased core-supply regulator (upper level, not a cell)
* devarc_reg_k brings the amplifier's sense input out (vsns) for loop benches; devarc_reg ties
* it to vcore
.subckt devarc_reg vdda vdd vss ibias reg_en fast_en run_lvl vcore ib_det ib_comp
XK vdda vdd vss ibias reg_en fast_en run_lvl vcore ib_det ib_comp vcore devarc_reg_k
.ends devarc_reg

.subckt devarc_reg_k vdda vdd vss ibias reg_en fast_en run_lvl vcore ib_det ib_comp vsns
XLE reg_en en en_b vdd vdda vss devarc_lvlshift
XLF fast_en fast fast_b vdd vdda vss devarc_lvlshift
XLL run_lvl lvl lvl_b vdd vdda vss devarc_lvlshift
XBI ibias vrs vrr vbn vbnf ib_det ib_comp en en_b fast fast_b lvl_b vdda vss devarc_bias
XRP vrs vrr fast vss devarc_replica
XRF vrr vrs vref fast fast_b lvl lvl_b vdda vss devarc_reffilt
XOT vsns vref vg vbn vbnf tail vdda vss devarc_ota
XPS vg vcore en en_b vdda vss devarc_pass
.ends devarc_reg_k
