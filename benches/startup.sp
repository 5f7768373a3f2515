Start-up bench: settling of iref and agnd of vdta_bias after a supply ramp, and agnd's current range
* vdd_bias and vss ramp from 0 V in 1 ms with every internal node discharged. iref_settle is the time
* after the ramp until iref stays within 5 % of its operating point, which an op of the same deck gives
* first from the dc values of the supplies. The transient starts from its own op at t = 0, where
* every source is 0 V, with no uic. agnd_settle is the same for agnd, within 1 mV of its operating point.

.option klu gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15

* SOURCES
vdd vdd_bias 0 dc {vdd/2} pwl(0 0 1m {vdd/2})
vss vss 0 dc {-vdd/2} pwl(0 0 1m {-vdd/2})
vib1 0 ib1 0
vib2 0 ib2 0
vcentre centre 0 0
iload 0 agnd 0

* DEVICE UNDER TEST
xdut ib1 ib2 agnd centre vdd_bias vss vdta_bias
.nodeset v(xdut.pg)=0 v(xdut.d1)=0.04 v(xdut.d2)=0.04
.ic v(xdut.pg)=0 v(xdut.d1)=0 v(xdut.d2)=0 v(xdut.rt)=0 v(xdut.xstartup.x)=0 v(xdut.nb)=0 v(agnd)=0 v(xdut.xground.t)=0
+ v(xdut.xamplifier.cs)=0 v(xdut.xamplifier.a1)=0 v(xdut.xamplifier.a2)=0 v(xdut.xamplifier.n1)=0

.control
save @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.pg) v(xdut.xstartup.x) v(agnd)
op
let running = @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let iref_op = running*1e9
echo iref_op = $&iref_op
set running = $&running
let ground = v(agnd)
let agnd_op = ground*1e3
echo agnd_op = $&agnd_op
set ground = $&ground

* CURRENT RANGE OF AGND
* iload draws 2 and 4 nA into agnd (sink) and out of it (source); each line gives how far agnd has
* moved from its operating point, in mV
alter iload dc = 2n
op
let sink_2na_mv = (v(agnd) - $ground)*1e3
echo sink_2na_mv = $&sink_2na_mv
alter iload dc = 4n
op
let sink_4na_mv = (v(agnd) - $ground)*1e3
echo sink_4na_mv = $&sink_4na_mv
alter iload dc = -2n
op
let source_2na_mv = (v(agnd) - $ground)*1e3
echo source_2na_mv = $&source_2na_mv
alter iload dc = -4n
op
let source_4na_mv = (v(agnd) - $ground)*1e3
echo source_4na_mv = $&source_4na_mv
alter iload dc = 0

* START-UP
tran 5u 20m 0 20u
let iref = @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let error = abs(iref/$running - 1)
let outside = error gt 0.05
let last_outside = vecmax(time*outside)
meas tran end_current find iref at=20m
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
let drift = abs(v(agnd) - $ground)
let away = drift gt 1e-3
let last_away = vecmax(time*away)
meas tran end_ground find v(agnd) at=20m
let agnd_end_mv = end_ground*1e3
echo agnd_end_mv = $&agnd_end_mv
if abs(end_ground - $ground) < 1e-3
  let ground_settle = last_away*1e3 - 1
  if ground_settle < 0
    let ground_settle = 0
  end
  echo agnd_settle = $&ground_settle
end

.endc
.end
