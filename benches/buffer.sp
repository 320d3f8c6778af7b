devarc_buffer: both tank-side buffers from a tank-like differential sine into the divider input stage
* Stimulus: a differential sine around the tank's mid level vcore/2 (0.45 V at typical,
* 0.6 V at slow where vcore is up to 1.2 V, 0.375 V at fast; chosen from the corner's
* vdd), each side through 10 ohm. Enables come from kit sg13g2_buf_1 cells on their own
* supply vdd_drv, each driven by a pulse through 1 kohm with 100 ps edges. Load of
* each output: the divider's input stage, two sg13g2_inv_2 inputs on their own supply
* vdd_div, plus 10 fF of wiring. Only the buffers' own supply vdd is measured.
* Runs (one transient each, from the control block):
*   off/bias: no signal; buf_en and out_en low to 20 ns (i_off_na, 10-20 ns average),
*             buf_en rises at 20 ns (t_bias_ns: last time g1 of either buffer leaves
*             the band of 5 % about its value at 120 ns)
*   signal:   0.25 and 0.6 V peak a side at 2.2 and 2.5 GHz, and 0.45 V at 2.44 GHz;
*             buf_en at 0.1 ns, out_en at 1 ns, measured over 16-20 ns
*   ac:       both enables high, small signal at 2.44 GHz into one buffer (c_in_ff)
* Prints: out_swing_pct  min over runs and both outputs of the output's peak-to-peak, % of vdd
*         p_buf_mw       both buffers from vdd, 0.45 V peak at 2.44 GHz
*         p_buf_max_mw   both buffers from vdd, the largest over the signal runs
*         i_off_na       both buffers, buf_en and out_en low (transient average)
*         c_in_ff        input capacitance of one buffer at 2.44 GHz, small signal about
*                        the self-biased point (inv1's Miller gain at its largest)
*         t_bias_ns      buf_en (its driver's input at 50 %) to g1 settled within 5 %
.param vcm={vdd < 1.1 ? 0.6 : (vdd > 1.3 ? 0.375 : 0.45)}
.param amp=0
.param fsig=2.44g
.param tbe=20n
.param toe=1
* DC level of both enables, used for the operating point before each transient
.param endc=0

Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* tank-like differential sine through 10 ohm a side
Vsp sp 0 DC {vcm} AC 1 SIN({vcm} {amp} {fsig} 0 0 0)
Vsn sn 0 DC {vcm} SIN({vcm} {amp} {fsig} 0 0 180)
Rsp sp tankp 10
Rsn sn tankn 10

* enables: pulse through 1 kohm, 100 ps edges, into a kit buffer on vdd
Vbe be0 0 DC {endc*vdd} PULSE(0 {vdd} {tbe} 100p 100p 1 2)
Rbe be0 be1 1k
Xbe buf_en be1 vdd_drv 0 sg13g2_buf_1
Voe oe0 0 DC {endc*vdd} PULSE(0 {vdd} {toe} 100p 100p 1 2)
Roe oe0 oe1 1k
Xoe out_en oe1 vdd_drv 0 sg13g2_buf_1

Xbp tankp outp buf_en out_en vdd 0 devarc_buffer
Xbn tankn outn buf_en out_en vdd 0 devarc_buffer

* divider input stage and wiring, a side
Xlp1 yp1 outp vdd_div 0 sg13g2_inv_2
Xlp2 yp2 outp vdd_div 0 sg13g2_inv_2
Cwp outp 0 10f
Xln1 yn1 outn vdd_div 0 sg13g2_inv_2
Xln2 yn2 outn vdd_div 0 sg13g2_inv_2
Cwn outn 0 10f

.csparam vddc={vdd}
.option method=gear reltol=1e-4
.save v(outp) v(outn) i(Vdd) v(xbp.g1) v(xbn.g1) v(tankp) v(sp)
.control
set num_threads=1
let big = 1e9

* ---- off state and self-bias settling, no signal
alterparam amp=0
alterparam tbe=20n
alterparam toe=1
alterparam endc=0
reset
tran 5p 140n
meas tran ioff avg i(Vdd) from=10n to=20n
meas tran gpf find v(xbp.g1) at=120n
meas tran gnf find v(xbn.g1) at=120n
* last time either g1 lies outside 5 % of its final value
let ep = abs(v(xbp.g1)/gpf - 1) gt 0.05
let en = abs(v(xbn.g1)/gnf - 1) gt 0.05
let tb = vecmax(ep*time)
let tbn = vecmax(en*time)
if tbn > tb
  let tb = tbn
end
* tbe + 50 ps: the 50 % point of the driver's input edge
let t_bias_ns = (tb - 20.05e-9)*1e9
let i_off_na = -ioff*1e9
echo "g1 final: $&gpf $&gnf"
set tbias = "$&t_bias_ns"
set ioffna = "$&i_off_na"

* ---- signal runs
foreach case 1 2 3 4 5
  if $case = 1
    alterparam amp=0.25
    alterparam fsig=2.2g
  end
  if $case = 2
    alterparam amp=0.25
    alterparam fsig=2.5g
  end
  if $case = 3
    alterparam amp=0.6
    alterparam fsig=2.2g
  end
  if $case = 4
    alterparam amp=0.6
    alterparam fsig=2.5g
  end
  if $case = 5
    alterparam amp=0.45
    alterparam fsig=2.44g
  end
  alterparam tbe=0.1n
  alterparam toe=1n
  alterparam endc=1
  reset
  let vpmax = -1
  let vpmin = 9
  let vnmax = -1
  let vnmin = 9
  let ib = 1
  tran 2p 20n 0 2p
  meas tran vpmax max v(outp) from=16n to=20n
  meas tran vpmin min v(outp) from=16n to=20n
  meas tran vnmax max v(outn) from=16n to=20n
  meas tran vnmin min v(outn) from=16n to=20n
  meas tran ib avg i(Vdd) from=16n to=20n
  let swp = 100*(vpmax-vpmin)/vddc
  let swn = 100*(vnmax-vnmin)/vddc
  let pc = -ib*1e3*vddc
  echo "case $case: swing_p $&swp swing_n $&swn p_mw $&pc"
  set swp$case = "$&swp"
  set swn$case = "$&swn"
  set pc$case = "$&pc"
end

* ---- input capacitance, small signal about the self-biased point
alterparam amp=0
alterparam endc=1
reset
ac lin 1 2.44g 2.44g
let yin = (v(sp)-v(tankp))/10/v(tankp)
let cin = imag(yin)/(2*pi*2.44e9)*1e15
let c_in_ff = cin

let sw = vector(10)
let pw = vector(5)
let sw[0] = $swp1
let sw[1] = $swn1
let sw[2] = $swp2
let sw[3] = $swn2
let sw[4] = $swp3
let sw[5] = $swn3
let sw[6] = $swp4
let sw[7] = $swn4
let sw[8] = $swp5
let sw[9] = $swn5
let pw[0] = $pc1
let pw[1] = $pc2
let pw[2] = $pc3
let pw[3] = $pc4
let pw[4] = $pc5
let out_swing_pct = vecmin(sw)
let p_buf_mw = $pc5
let p_buf_max_mw = vecmax(pw)
let t_bias_ns = $tbias
let i_off_na = $ioffna
echo "out_swing_pct = $&out_swing_pct"
echo "p_buf_mw = $&p_buf_mw"
echo "p_buf_max_mw = $&p_buf_max_mw"
echo "i_off_na = $&i_off_na"
echo "c_in_ff = $&c_in_ff"
echo "t_bias_ns = $&t_bias_ns"
.endc
.end
