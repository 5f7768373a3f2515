* vdta_top as the benches place it, with its operating point in the running state. vdd feeds the core
* alone and vdd_bias the bias block, so that iq leaves the block out. Every supply ramps from 0 V in
* 1 ms for the start-up bench, and the other analyses take its dc value. z, xp and xn are held at
* agnd, which the block makes, through 0 V sources that read their currents.

* KLU is left out, as in the bias bench, where it led Newton to false operating points.
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15

* SUPPLIES
vdd vdd 0 dc {vdd/2} pwl(0 0 1m {vdd/2})
vbias vdd_bias 0 dc {vdd/2} pwl(0 0 1m {vdd/2})
vss vss 0 dc {-vdd/2} pwl(0 0 1m {-vdd/2})
vcentre centre 0 0

* DEVICE UNDER TEST
vp vp agnd dc 0 ac 0
vn vn agnd 0
vz z agnd dc 0 ac 0
vxp xp agnd 0
vxn xn agnd 0
xdut vp vn z xp xn agnd vdd vdd_bias vss centre vdta_top

* START OF NEWTON
* The block's own nodeset, with the core's nodes and the reference's resistor and tree near their
* running values, which hardly move with the corner. With the block's nodes alone Newton stopped at sf,
* 27 C on a false solution, with pg at 0.32 V, beyond vdd_bias.
.nodeset v(xdut.xbias.pg)=0 v(xdut.xbias.d1)=0.035 v(xdut.xbias.d2)=0.03 v(agnd)=0 v(xdut.xbias.t)=0
+ v(xdut.vb1)=0 v(xdut.vb2)=0 v(xdut.vb3)=0 v(xdut.vb4)=0
+ v(xdut.xbias.rt)=-0.145 v(xdut.xbias.nb)=0.025 v(xdut.xbias.xstartup.x)=-0.19
+ v(xdut.xbias.ib1)=0.07 v(xdut.xbias.ib2)=0.07
+ v(xdut.xcore.d4)=-0.07 v(xdut.xcore.d5)=-0.07 v(xdut.xcore.d13)=-0.07 v(xdut.xcore.d14)=-0.07
+ v(xdut.xcore.s1)=0.08 v(xdut.xcore.s2)=0.08

.control
op
* A node of the reference, agnd, t or a vb more than 180 mV from the centre lies past the reach of
* every loop of the block, so Newton stopped on a false solution, and the run is void.
let railed = 0
foreach node xdut.xbias.pg xdut.xbias.d1 xdut.xbias.d2 agnd xdut.xbias.t xdut.vb1 xdut.vb2 xdut.vb3 xdut.vb4
  let level = v($node)*1e3
  if abs(level) > 180
    echo $node: at $&level mV, past the reach of the block's loops, so the operating point is false
    let railed = 1
  end
end
if railed
  let void = false_operating_point
end
.endc
