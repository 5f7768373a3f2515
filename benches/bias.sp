Bias bench: reference current of vdta_bias, its Ib outputs, agnd and vb1 to vb4
* The nodeset starts Newton near the running state, which takes every point there in a few
* iterations (the start-up bench shows the block reaching it from 0 V).

* KLU is left out. With the vb loops drawn it led Newton to false operating points, at sf 0 C here and
* with 2 nA drawn from agnd at ss 0 C in the start-up bench, where Sparse 1.3 finds the running state.
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15

* SOURCES
vdd vdd_bias 0 {vdd/2}
vss vss 0 {-vdd/2}
vcentre centre 0 0

* DEVICE UNDER TEST
xdut vb1 vb2 vb3 vb4 agnd centre vdd_bias vss vdta_bias
.nodeset v(xdut.pg)=0 v(xdut.d1)=0.04 v(xdut.d2)=0.04 v(vb1)=0 v(vb2)=0 v(vb3)=0 v(vb4)=0

* Thermal voltage for the ratio, whose ln K is ln 8
bthermal thermal 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19

.control
op
let iref_a = @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let resistance = v(xdut.rt, vss)/iref_a
let iref = iref_a*1e9
let ratio = iref_a*resistance/(v(thermal)*ln(8))
let ib1 = @m.xdut.xtree.xmo1.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
let ib2 = @m.xdut.xtree.xmo2.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
let gate_mv = (v(xdut.pg) - v(vss))*1e3
let gate_to_vdd_mv = (v(vdd_bias) - v(xdut.pg))*1e3
let drain_error_mv = v(xdut.d2, xdut.d1)*1e3
let r_mohm = resistance*1e-6
let i_block = -i(vdd)*1e9
let i_amp = (abs(@m.xdut.xamplifier.xml1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamplifier.xml2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamplifier.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamplifier.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]))*1e9
let i_startup = @m.xdut.xstartup.xmsu.msky130_fd_pr__nfet_01v8_lvt[id]*1e12
let agnd_mv = v(agnd)*1e3
let tail_mv = v(vdd_bias, xdut.xground.p)*1e3
let pair_mv = v(xdut.xground.p, xdut.xground.xsense.d)*1e3
let tail_limit_mv = v(vdd_bias, xdut.xground.qh)*1e3
let pair_limit_mv = v(xdut.xground.xsense.p2, xdut.xground.q2)*1e3
let centre_pa = i(vcentre)*1e12
echo iref = $&iref
echo ratio = $&ratio
echo ib1 = $&ib1
echo ib2 = $&ib2
echo r_mohm = $&r_mohm
echo gate_mv = $&gate_mv
echo gate_to_vdd_mv = $&gate_to_vdd_mv
echo drain_error_mv = $&drain_error_mv
echo i_block = $&i_block
echo i_amplifier = $&i_amp
echo startup_leak_pa = $&i_startup
* agnd beyond 150 mV of the centre, past any clamp's reach, means that a loop of the generator is
* open, and voids the run
if abs(agnd_mv) > 150
  echo agnd: at $&agnd_mv mV, past the reach of the clamps, so a loop of the agnd generator is open
  let void = agnd_is_out_of_reach
else
  echo agnd = $&agnd_mv
  echo agnd_tail_mv = $&tail_mv
  echo agnd_pair_mv = $&pair_mv
  echo tail_limit_mv = $&tail_limit_mv
  echo pair_limit_mv = $&pair_limit_mv
  echo centre_pa = $&centre_pa
end

* VB LOOPS
* A vb, or a node that a vb loop senses, within 20 mV of a rail means that its loop is open, and voids
* the run. Every node sits 25 mV or more inside that at the corner points (vb2 at sf 0 C).
let railed = 0
let highest = -1e3
let lowest = 1e3
foreach node vb1 vb2 vb3 vb4 xdut.ib1 xdut.zr1 xdut.ib2 xdut.zr2
  let level = v($node)*1e3
  if abs(level) > 180
    echo $node: at $&level mV against a rail so a vb loop is open
    let railed = 1
  end
  let highest = max(highest, level)
  let lowest = min(lowest, level)
end
if railed
  let void = vb_is_railed
else
  let vb1_mv = v(vb1)*1e3
  let vb2_mv = v(vb2)*1e3
  let vb3_mv = v(vb3)*1e3
  let vb4_mv = v(vb4)*1e3
  let tail1_error_mv = v(xdut.ib1, xdut.xvb1.p)*1e3
  let tail2_error_mv = v(xdut.ib2, xdut.xvb2.p)*1e3
  let output1_error_mv = v(xdut.zr1, xdut.t)*1e3
  let output2_error_mv = v(xdut.zr2, xdut.t)*1e3
  echo vb_highest_mv = $&highest
  echo vb_lowest_mv = $&lowest
  echo vb1 = $&vb1_mv
  echo vb2 = $&vb2_mv
  echo vb3 = $&vb3_mv
  echo vb4 = $&vb4_mv
  echo tail1_error_mv = $&tail1_error_mv
  echo tail2_error_mv = $&tail2_error_mv
  echo output1_error_mv = $&output1_error_mv
  echo output2_error_mv = $&output2_error_mv
end
.endc
.end
