Start-up bench: settling of the reference current of vdta_bias after a supply ramp
* vdd_bias and vss ramp from 0 V in 1 ms with every internal node discharged. iref_settle is the time
* after the ramp until iref stays within 5 % of its operating point, which an op of the same deck gives
* first from the dc values of the supplies. The transient starts from its own op at t = 0, where
* every source is 0 V, with no uic.

.option klu gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15

* SOURCES
vdd vdd_bias 0 dc {vdd/2} pwl(0 0 1m {vdd/2})
vss vss 0 dc {-vdd/2} pwl(0 0 1m {-vdd/2})
vib1 0 ib1 0
vib2 0 ib2 0

* DEVICE UNDER TEST
xdut ib1 ib2 vdd_bias vss vdta_bias
.nodeset v(xdut.pg)=0 v(xdut.d1)=0.04 v(xdut.d2)=0.04
.ic v(xdut.pg)=0 v(xdut.d1)=0 v(xdut.d2)=0 v(xdut.rt)=0 v(xdut.xstartup.x)=0 v(xdut.xtree.nb)=0
+ v(xdut.xamplifier.cs)=0 v(xdut.xamplifier.a1)=0 v(xdut.xamplifier.a2)=0 v(xdut.xamplifier.n1)=0

.control
save @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.pg) v(xdut.xstartup.x)
op
let running = @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let iref_op = running*1e9
echo iref_op = $&iref_op
set running = $&running
tran 5u 10m 0 20u
let iref = @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let error = abs(iref/$running - 1)
let outside = error gt 0.05
let last_outside = vecmax(time*outside)
meas tran end_current find iref at=10m
let iref_end_na = end_current*1e9
echo iref_end_na = $&iref_end_na
* settled when the run ends inside the band; the last time outside it, less the ramp, is the figure
if abs(end_current/$running - 1) < 0.05
  let settle = last_outside*1e3 - 1
  if settle < 0
    let settle = 0
  end
  echo iref_settle = $&settle
end
.endc
.end
