Loop bench: loop gain of the reference loop of vdta_bias, and iref after a 10 mV step of vdd_bias
* The cells of vdta_bias are placed as the block places them, with the amplifier's output ao apart from
* the pfet gates pg. vinj and iinj inject there in turn (Middlebrook's method), so the gate diode, the
* pfet gates and every other load stay in the loop. Both sources are 0 at dc, so the operating point
* and the step response are those of the closed loop.

.option klu gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15

* SOURCES
vdd vdd_bias 0 dc {vdd/2} pwl(0 {vdd/2} 1m {vdd/2} 1.01m {vdd/2+0.01})
vss vss 0 {-vdd/2}
vib1 0 ib1 0
vib2 0 ib2 0

* DEVICE UNDER TEST
xreference pg d1 d2 rt vdd_bias vss bias_reference
xresistor rt vss bias_resistor
xamplifier d1 d2 ao vdd_bias vss bias_amplifier
xstartup pg d1 vdd_bias vss bias_startup
xtree pg nb ib1 ib2 vdd_bias vss bias_tree
xcompensation d1 d2 vss bias_compensation
vinj pg ao dc 0 ac 0
iinj 0 ao dc 0 ac 0
.nodeset v(pg)=0 v(d1)=0.04 v(d2)=0.04

.control
save all @m.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
op
let iref_op = @m.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
echo iref_op = $&iref_op

* LOOP GAIN
alter vinj ac = 1
ac dec 20 0.1 1e6
let tv = -v(ao)/v(pg)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 0.1 1e6
let iy = -i(vinj)
let ti = -(iy - 1)/iy
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac loop_gain_1hz find tmag at=1
meas ac unity when tmag=1 fall=1
meas ac phase_at_unity find tphase when tmag=1 fall=1
let ugf_khz = unity*1e-3
let phase_margin = 180 + phase_at_unity
echo ugf_khz = $&ugf_khz
echo phase_margin = $&phase_margin

* STEP OF VDD_BIAS
tran 2u 6m 0 10u
let iref = @m.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran before find iref at=0.99m
meas tran after find iref at=6m
meas tran peak max iref from=1m to=6m
meas tran dip min iref from=1m to=6m
let iref_step_pct = 100*(after - before)/before
let step_peak_pct = 100*max(peak - before, before - dip)/before
echo iref_step_pct = $&iref_step_pct
echo step_peak_pct = $&step_peak_pct
* settled once iref stays within 0.1 % of its value at the end of the run
let away = abs(iref/after - 1) - 1e-3
meas tran calm when away=0 cross=last
let step_settle_ms = calm*1e3 - 1
echo step_settle_ms = $&step_settle_ms
.endc
.end
