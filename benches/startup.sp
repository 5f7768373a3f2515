Start-up bench: settling of the VDTA core's current after a supply ramp of vdta_top
* vdd, vdd_bias and vss ramp from 0 V in 1 ms with every internal node discharged. settle is the time
* after the ramp until the core's current, that of vdd, stays within 5 % of its operating point, which
* the op of the same deck gives first from the dc values of the supplies. The transient starts from its
* own op at t = 0, where every source is 0 V, with no uic, and the .ic holds the nodeset's nodes at 0 V
* there. A run that ends outside the band prints no settle.
.include benches/vdta_top.inc
.ic v(xdut.xbias.pg)=0 v(xdut.xbias.d1)=0 v(xdut.xbias.d2)=0 v(agnd)=0 v(xdut.xbias.t)=0
+ v(xdut.vb1)=0 v(xdut.vb2)=0 v(xdut.vb3)=0 v(xdut.vb4)=0
+ v(xdut.xbias.rt)=0 v(xdut.xbias.nb)=0 v(xdut.xbias.xstartup.x)=0 v(xdut.xbias.ib1)=0 v(xdut.xbias.ib2)=0
+ v(xdut.xcore.d4)=0 v(xdut.xcore.d5)=0 v(xdut.xcore.d13)=0 v(xdut.xcore.d14)=0 v(xdut.xcore.s1)=0 v(xdut.xcore.s2)=0

.control
save i(vdd) v(agnd)
let running = -i(vdd)
let iq_op = running*1e9
echo iq_op = $&iq_op
set running = $&running

tran 5u 20m 0 20u
let iq = -i(vdd)
let error = abs(iq/$running - 1)
let outside = error gt 0.05
let last_outside = vecmax(time*outside)
meas tran end_current find iq at=20m
let iq_end_na = end_current*1e9
echo iq_end_na = $&iq_end_na
* settled when the run ends inside the band; the last time outside it, less the ramp, is the figure
if abs(end_current/$running - 1) < 0.05
  let settle = last_outside*1e3 - 1
  if settle < 0
    let settle = 0
  end
  echo settle = $&settle
end
.endc
.end
