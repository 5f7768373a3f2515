Ground bench: loops of the agnd generator with the core on agnd, its output impedance and a load step
* The cells of vdta_bias are placed as the block places them, with the replicas' gates (sense) apart
* from t and the buffer's inverting input (fb) apart from agnd, so that vclamp, iclamp and vbuffer,
* ibuffer open each loop in turn (Middlebrook's method). All of them are 0 at dc.
* The core sits on agnd with its inputs on agnd and each output on agnd through 1 MOhm, and takes vb1
* to vb4 from the block's vb loops, which load the clamp node t as the block does. agnd then carries
* the core's own load: the gate and well of the second OTA's agnd input and the first OTA's second output.

* KLU is left out, as in the bias bench, where it led Newton to false operating points.
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15

* SUPPLIES
vdd vdd_bias 0 {vdd/2}
vcore vdd 0 {vdd/2}
vss vss 0 {-vdd/2}
vcentre centre 0 0

* BIAS BLOCK
xreference pg d1 d2 rt vdd_bias vss bias_reference
xresistor rt vss bias_resistor
xamplifier d1 d2 pg vdd_bias vss bias_amplifier
xstartup pg d1 vdd_bias vss bias_startup
xtree pg nb qt1 qt2 vdd_bias vss bias_tree
xcompensation d1 d2 vss bias_compensation
xground centre agnd t sense fb nb vdd_bias vss bias_ground
xvb1 t vb1 vb2 qt1 qt1 zr1 zr1 nb vdd_bias vss bias_vb
xvb2 t vb3 vb4 qt2 qt2 zr2 zr2 nb vdd_bias vss bias_vb
.nodeset v(pg)=0 v(d1)=0.04 v(d2)=0.04 v(vb1)=0 v(vb2)=0 v(vb3)=0 v(vb4)=0 v(agnd)=0 v(t)=0

* LOOP BREAKS
* Each loop is measured with the other closed, so each figure is the return ratio at its own break.
vclamp sense t dc 0 ac 0
iclamp 0 t dc 0 ac 0
vbuffer fb agnd dc 0 ac 0
ibuffer 0 agnd dc 0 ac 0
iload 0 agnd dc 0 ac 0 pwl(0 0 1 0)

* CORE
rz z agnd 1meg
rxp xp agnd 1meg
rxn xn agnd 1meg
xcore agnd agnd z xp xn agnd vdd vss vb1 vb2 vb3 vb4 vdta

.control
op
let agnd_mv = v(agnd)*1e3
echo agnd = $&agnd_mv
let rest = v(agnd)
set rest = $&rest

* CLAMP LOOP
alter vclamp acmag = 1
ac dec 20 0.1 1e6
let tv = -v(t)/v(sense)
set voltage_plot = $curplot
alter vclamp acmag = 0
alter iclamp acmag = 1
ac dec 20 0.1 1e6
let iy = -i(vclamp)
let ti = -(iy - 1)/iy
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac clamp_gain_1hz find tmag at=1
echo clamp_gain_1hz = $&clamp_gain_1hz
alter iclamp acmag = 0
* an idle clamp leaves the loop under unity, with no crossing to read
if clamp_gain_1hz > 1
  meas ac clamp_unity when tmag=1 fall=1
  meas ac clamp_phase find tphase when tmag=1 fall=1
  let clamp_ugf_hz = clamp_unity
  let clamp_pm = 180 + clamp_phase - 360*floor((clamp_phase + 180)/360)
  echo clamp_ugf_hz = $&clamp_ugf_hz
  echo clamp_pm = $&clamp_pm
end

* BUFFER LOOP
alter vbuffer acmag = 1
ac dec 20 0.1 1e6
let tv = -v(agnd)/v(fb)
set voltage_plot = $curplot
alter vbuffer acmag = 0
alter ibuffer acmag = 1
ac dec 20 0.1 1e6
let iy = -i(vbuffer)
let ti = -(iy - 1)/iy
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac buffer_gain_1hz find tmag at=1
meas ac buffer_unity when tmag=1 fall=1
meas ac buffer_phase find tphase when tmag=1 fall=1
let buffer_ugf_hz = buffer_unity
let buffer_pm = 180 + buffer_phase - 360*floor((buffer_phase + 180)/360)
echo buffer_gain_1hz = $&buffer_gain_1hz
echo buffer_ugf_hz = $&buffer_ugf_hz
echo buffer_pm = $&buffer_pm
alter ibuffer acmag = 0

* OUTPUT IMPEDANCE, EVERY LOOP CLOSED
alter iload acmag = 1
ac dec 20 0.5 50
let z = mag(v(agnd))*1e-6
meas ac z_1hz_mohm find z at=1
meas ac z_8p54hz_mohm find z at=8.54
meas ac z_30p45hz_mohm find z at=30.45
echo z_1hz_mohm = $&z_1hz_mohm
echo z_8p54hz_mohm = $&z_8p54hz_mohm
echo z_30p45hz_mohm = $&z_30p45hz_mohm
alter iload acmag = 0

* STEP RESPONSE
* 1 nA into agnd from 1 ms, in 10 us; settled once agnd stays within 0.1 mV of its value at the end.
alter @iload[pwl] = [ 0 0 1m 0 1.01m 1n ]
tran 10u 6m 0 10u
meas tran step_peak max v(agnd) from=1m to=6m
meas tran step_end find v(agnd) at=5.99m
let step_peak_mv = (step_peak - $rest)*1e3
let away = abs(v(agnd) - step_end) - 1e-4
meas tran calm when away=0 cross=last
let step_settle_ms = calm*1e3 - 1
echo step_peak_mv = $&step_peak_mv
echo step_settle_ms = $&step_settle_ms
.endc
.end
