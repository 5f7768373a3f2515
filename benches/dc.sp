VDTA dc bench: quiescent current of the core
* z, xp and xn are held at agnd. vddc feeds the core alone, so iq leaves out the bench replicas, and it
* holds the body current that flows from the DTMOS wells into vb1 to vb4 and the inputs.

* KLU and a current tolerance of 10 fA take an operating point of the extracted core in seconds.
* At 0.1 fA the many pieces of the extracted wiring held Newton for hundreds of iterations, and gmin
* stepping for minutes, for the same figures within 0.03 %.
.option klu gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15
.include benches/replica_bias.inc

* DEVICE UNDER TEST
vp vp agnd 0
vn vn agnd 0
vz z agnd 0
vxp xp agnd 0
vxn xn agnd 0
xdut vp vn z xp xn agnd vddc vss vb1 vb2 vb3 vb4 vdta

.control
op
let iq = -i(vddc)*1e9
echo iq = $&iq
let agnd_mv = v(agnd)*1e3
echo analog_ground = $&agnd_mv
foreach node vb1 vb2 vb3 vb4
  let level = v($node)*1e3
  echo $node = $&level
end
.endc
.end
