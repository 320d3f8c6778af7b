devarc_buffer: one tank side at 2.44 GHz into the divider input stage
* The tank node is a 2.44 GHz sine of 0.25 V peak (the smallest final
* amplitude) around the corner's tank mid level vcore/2 (0.45 V typical,
* 0.6 V slow and cold, 0.375 V fast and hot; written as a function of the
* corner's vdd), fed through 100 ohm. The load is the divider's input stage:
* two sg13g2_inv_2 inputs plus 5 fF of wiring, on their own supply vdd_load,
* so only the buffer's own supply current is counted in p_buf_mw.
* Prints out_swing_pct (last 10 cycles, % of vdd), p_buf_mw (last 10 cycles)
* and cin_ff (the input's large-signal loading: the imaginary part of the
* input admittance at the fundamental, over omega).
.param fsig=2.44g
.param amp=0.25
.param vcm={0.45 + 1.25*(1.2 - vdd)}
.param tstop=25n
.param t1={tstop - 10/fsig}
.include STDCELLS

Vdd vdd 0 {vdd}
Vdl vdd_load 0 {vdd}

Vsig src 0 SIN({vcm} {amp} {fsig} 0 0 0)
Rs src in 100

* enables from logic: 50 ohm, 100 ps edges; buf_en at 1 ns, out_en at 5 ns
Vbe be 0 PWL(0 0 1n 0 1.1n {vdd})
Rbe be buf_en 50
Voe oe 0 PWL(0 0 5n 0 5.1n {vdd})
Roe oe out_en 50

Xdut in out buf_en out_en vdd 0 devarc_buffer

* divider input stage
Xl1 y1 out vdd_load 0 sg13g2_inv_2
Xl2 y2 out vdd_load 0 sg13g2_inv_2
Cw out 0 5f
Cy1 y1 0 3f
Cy2 y2 0 3f

* fundamental of the input voltage and current (phasor parts)
Bic xic 0 V={(v(src)-v(in))/100*cos(2*pi*fsig*time)}
Bis xis 0 V={(v(src)-v(in))/100*sin(2*pi*fsig*time)}
Bvc xvc 0 V={v(in)*cos(2*pi*fsig*time)}
Bvs xvs 0 V={v(in)*sin(2*pi*fsig*time)}

.option method=gear reltol=1e-4
.tran 2p {tstop}
.meas tran vmax max v(out) from={t1} to={tstop}
.meas tran vmin min v(out) from={t1} to={tstop}
.meas tran out_swing_pct param='100*(vmax-vmin)/vdd'
.meas tran ibuf avg i(Vdd) from={t1} to={tstop}
.meas tran p_buf_mw param='-ibuf*vdd*1e3'
.meas tran aic integ v(xic) from={t1} to={tstop}
.meas tran ais integ v(xis) from={t1} to={tstop}
.meas tran avc integ v(xvc) from={t1} to={tstop}
.meas tran avs integ v(xvs) from={t1} to={tstop}
.meas tran cin_ff param='1e15*(aic*avs - ais*avc)/(avc*avc + avs*avs)/(2*3.14159265*fsig)'
.control
set num_threads=1
.endc
.end
