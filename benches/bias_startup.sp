Bias start-up bench: settling of iref, agnd and vb1 to vb4 of vdta_bias after a supply ramp, and agnd's current range
* vdd_bias and vss ramp from 0 V in 1 ms with every internal node discharged. iref_settle is the time
* after the ramp until iref stays within 5 % of its operating point, which an op of the same deck gives
* first from the dc values of the supplies. The transient starts from its own op at t = 0, where
* every source is 0 V, with no uic. agnd_settle and vb1_settle to vb4_settle are the same for agnd and
* each vb, within 1 mV of its operating point, and block_settle is the last of them all.

* KLU is left out, as in the bias bench, where it led Newton to false operating points.
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15

* SOURCES
vdd vdd_bias 0 dc {vdd/2} pwl(0 0 1m {vdd/2})
vss vss 0 dc {-vdd/2} pwl(0 0 1m {-vdd/2})
vcentre centre 0 0
iload 0 agnd 0

* DEVICE UNDER TEST
xdut vb1 vb2 vb3 vb4 agnd centre vdd_bias vss vdta_bias
.nodeset v(xdut.pg)=0 v(xdut.d1)=0.04 v(xdut.d2)=0.04 v(vb1)=0 v(vb2)=0 v(vb3)=0 v(vb4)=0
.ic v(xdut.pg)=0 v(xdut.d1)=0 v(xdut.d2)=0 v(xdut.rt)=0 v(xdut.xstartup.x)=0 v(xdut.nb)=0 v(agnd)=0 v(xdut.t)=0
+ v(xdut.xamplifier.cs)=0 v(xdut.xamplifier.a1)=0 v(xdut.xamplifier.a2)=0 v(xdut.xamplifier.n1)=0
+ v(vb1)=0 v(vb2)=0 v(vb3)=0 v(vb4)=0 v(xdut.ib1)=0 v(xdut.ib2)=0 v(xdut.zr1)=0 v(xdut.zr2)=0

.control
save @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.pg) v(xdut.xstartup.x) v(agnd)
+ v(vb1) v(vb2) v(vb3) v(vb4)
op
let running = @m.xdut.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let iref_op = running*1e9
echo iref_op = $&iref_op
set running = $&running
let ground = v(agnd)
let agnd_op = ground*1e3
echo agnd_op = $&agnd_op
set ground = $&ground
let vb1_op = v(vb1)
let vb2_op = v(vb2)
let vb3_op = v(vb3)
let vb4_op = v(vb4)
set levels = ( $&ground $&vb1_op $&vb2_op $&vb3_op $&vb4_op )
let vb1_op_mv = vb1_op*1e3
echo vb1_op = $&vb1_op_mv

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
* settled when the run ends inside the band; the last time outside it, less the ramp, is the figure.
* block_settle is printed only when iref, agnd and every vb have settled.
let unsettled = 1
let block_settle = 0
if abs(end_current/$running - 1) < 0.05
  let settle = last_outside*1e3 - 1
  if settle < 0
    let settle = 0
  end
  echo iref_settle = $&settle
  let unsettled = 0
  let block_settle = settle
end
* agnd and each vb settle within 1 mV of their operating points
set index = 1
foreach node agnd vb1 vb2 vb3 vb4
  let drift = abs(v($node) - $levels[$index])
  let away = drift gt 1e-3
  let last_away = vecmax(time*away)
  meas tran end_level find v($node) at=20m
  let end_mv = end_level*1e3
  echo {$node}_end_mv = $&end_mv
  if abs(end_level - $levels[$index]) < 1e-3
    let node_settle = last_away*1e3 - 1
    if node_settle < 0
      let node_settle = 0
    end
    echo {$node}_settle = $&node_settle
    let block_settle = max(block_settle, node_settle)
  else
    let unsettled = 1
  end
  let next = $index + 1
  set index = $&next
end
if unsettled = 0
  echo block_settle = $&block_settle
end

.endc
.end
