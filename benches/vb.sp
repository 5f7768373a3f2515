VB bench: loops of the vb generators with the core on vb1 to vb4, their step response and the body current they sink
* The cells of vdta_bias are placed as the block places them, with the inputs of each vb set's two
* amplifiers (tail_in, out_in) apart from the nodes that they sense, so that each v and i pair opens one
* loop in turn (Middlebrook's method), with the other three closed. All of them are 0 at dc.
* The core sits on vb1 to vb4 and on agnd, with its inputs on agnd and each output on agnd through
* 1 MOhm, so every vb node carries the gates, wells and wiring of the units that it feeds. vcore1 to
* vcore4 read the current that the core's wells return into each vb node.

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
xground centre agnd t agnd agnd nb vdd_bias vss bias_ground
xvb1 t vb1 vb2 qt1 tail_in1 zr1 out_in1 nb vdd_bias vss bias_vb
xvb2 t vb3 vb4 qt2 tail_in2 zr2 out_in2 nb vdd_bias vss bias_vb
.nodeset v(pg)=0 v(d1)=0.04 v(d2)=0.04 v(vb1)=0 v(vb2)=0 v(vb3)=0 v(vb4)=0 v(agnd)=0 v(t)=0

* LOOP BREAKS
vtail1 tail_in1 qt1 dc 0 ac 0
itail1 0 qt1 dc 0 ac 0
voutput1 out_in1 zr1 dc 0 ac 0
ioutput1 0 zr1 dc 0 ac 0
vtail2 tail_in2 qt2 dc 0 ac 0
itail2 0 qt2 dc 0 ac 0
voutput2 out_in2 zr2 dc 0 ac 0
ioutput2 0 zr2 dc 0 ac 0

* STEPS
* 0.1 nA into each vb node in turn, 5 ms apart, a tenth of the current of its diode
istep1 0 vb1 dc 0 pwl(0 0 1m 0 1.01m 0.1n)
istep2 0 vb2 dc 0 pwl(0 0 6m 0 6.01m 0.1n)
istep3 0 vb3 dc 0 pwl(0 0 11m 0 11.01m 0.1n)
istep4 0 vb4 dc 0 pwl(0 0 16m 0 16.01m 0.1n)

* CORE
vcore1 vb1 core1 0
vcore2 vb2 core2 0
vcore3 vb3 core3 0
vcore4 vb4 core4 0
rz z agnd 1meg
rxp xp agnd 1meg
rxn xn agnd 1meg
xcore agnd agnd z xp xn agnd vdd vss core1 core2 core3 core4 vdta

.control
op
foreach node vb1 vb2 vb3 vb4
  let level = v($node)*1e3
  echo $node = $&level
end
let body1_na = -i(vcore1)*1e9
let body2_na = -i(vcore2)*1e9
let body3_na = -i(vcore3)*1e9
let body4_na = -i(vcore4)*1e9
echo body1_na = $&body1_na
echo body2_na = $&body2_na
echo body3_na = $&body3_na
echo body4_na = $&body4_na

* LOOPS
* each loop's return ratio at its break, from the voltage and the current injection
set senses = ( qt1 zr1 qt2 zr2 )
set inputs = ( tail_in1 out_in1 tail_in2 out_in2 )
set index = 1
foreach loop tail1 output1 tail2 output2
  alter v$loop acmag = 1
  ac dec 20 1 1e5
  let tv = -v($senses[$index])/v($inputs[$index])
  set voltage_plot = $curplot
  alter v$loop acmag = 0
  alter i$loop acmag = 1
  ac dec 20 1 1e5
  let iy = -i(v$loop)
  let ti = -(iy - 1)/iy
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let tmag = mag(t)
  let tphase = 180/pi*cph(t)
  meas ac gain_1hz find tmag at=1
  meas ac unity when tmag=1 fall=1
  meas ac phase_at_unity find tphase when tmag=1 fall=1
  let margin = 180 + phase_at_unity - 360*floor((phase_at_unity + 180)/360)
  echo {$loop}_gain_1hz = $&gain_1hz
  echo {$loop}_ugf_hz = $&unity
  echo {$loop}_pm = $&margin
  alter i$loop acmag = 0
  let next = $index + 1
  set index = $&next
end

* STEP RESPONSE
* the peak move of each node after its step, and the time until it stays within 0.1 mV of its value
* 5 ms after the step
option method=gear reltol=1e-4 abstol=1e-13
tran 10u 21m 0 10u
set starts = ( 1m 6m 11m 16m )
set ends = ( 5.99m 10.99m 15.99m 20.99m )
set index = 1
foreach node vb1 vb2 vb3 vb4
  meas tran rest find v($node) at=$starts[$index]
  meas tran top max v($node) from=$starts[$index] to=$ends[$index]
  meas tran bottom min v($node) from=$starts[$index] to=$ends[$index]
  meas tran final find v($node) at=$ends[$index]
  let peak_mv = max(top - rest, rest - bottom)*1e3
  let inside = (time ge $starts[$index]) and (time le $ends[$index])
  let away = (abs(v($node) - final) gt 1e-4)*inside
  let last_away = vecmax(time*away)
  let settle_ms = (last_away - $starts[$index])*1e3
  echo {$node}_step_peak_mv = $&peak_mv
  echo {$node}_step_settle_ms = $&settle_ms
  let next = $index + 1
  set index = $&next
end
.endc
.end
