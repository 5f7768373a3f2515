VDTA ac bench: gm1, gm2, their -3 dB frequencies and their DC slopes
* vp - vn drives z, and z - agnd drives xp and xn. Every output is held at agnd by a 0 V source
* that measures its current. agnd and vb1 to vb4 come from the bench replicas until vdta_bias exists.

* KLU and a current tolerance of 10 fA take an operating point of the extracted core in seconds.
* At 0.1 fA the many pieces of the extracted wiring held Newton for hundreds of iterations, and gmin
* stepping for minutes, for the same figures within 0.03 %.
.option klu gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=2000 rshunt=1e15
.include benches/replica_bias.inc

* DEVICE UNDER TEST
vp vp agnd dc 0 ac 1
vn vn agnd 0
vz z agnd dc 0 ac 0
vxp xp agnd 0
vxn xn agnd 0
xdut vp vn z xp xn agnd vddc vss vb1 vb2 vb3 vb4 vdta

.control
* GM1 AND ITS BANDWIDTH
ac dec 20 1 1e5
let out1 = real(i(vz))
let mag1 = abs(i(vz))
meas ac g1 find out1 at=1
let edge1 = g1/sqrt(2)
meas ac f1 when mag1=edge1 fall=1
set gm1_ac = $&g1
let gm1 = g1*1e9
let f3db_gm1 = f1*1e-3
echo gm1 = $&gm1
echo f3db_gm1 = $&f3db_gm1

* GM2 INTO XP, AND INTO XN WITH ITS SIGN TURNED
alter @vp[acmag] = 0
alter @vz[acmag] = 1
ac dec 20 1 1e5
let outp = real(i(vxp))
let outn = -real(i(vxn))
let magp = abs(i(vxp))
let magn = abs(i(vxn))
meas ac g2p find outp at=1
meas ac g2n find outn at=1
let edgep = g2p/sqrt(2)
let edgen = g2n/sqrt(2)
meas ac f2p when magp=edgep fall=1
meas ac f2n when magn=edgen fall=1
set gm2p_ac = $&g2p
set gm2n_ac = $&g2n
let gm2 = g2p*1e9
echo gm2 = $&gm2
let gm2 = g2n*1e9
echo gm2 = $&gm2
let f3db_gm2 = f2p*1e-3
echo f3db_gm2 = $&f3db_gm2
let f3db_gm2 = f2n*1e-3
echo f3db_gm2 = $&f3db_gm2

* DC SLOPES OVER +-5 MV AGAINST THE AC VALUES AT 1 HZ
dc vp -0.005 0.005 0.005
let last = length(i(vz)) - 1
let slope1 = (i(vz)[last] - i(vz)[0])/0.01
let gm1_dc_error = 100*abs(slope1 - ($gm1_ac))/abs($gm1_ac)
echo gm1_dc_error = $&gm1_dc_error
dc vz -0.005 0.005 0.005
let last = length(i(vxp)) - 1
let slopep = (i(vxp)[last] - i(vxp)[0])/0.01
let slopen = -(i(vxn)[last] - i(vxn)[0])/0.01
let gm2_dc_error = 100*abs(slopep - ($gm2p_ac))/abs($gm2p_ac)
echo gm2_dc_error = $&gm2_dc_error
let gm2_dc_error = 100*abs(slopen - ($gm2n_ac))/abs($gm2n_ac)
echo gm2_dc_error = $&gm2_dc_error
let agnd_mv = v(agnd)[0]*1e3
echo analog_ground = $&agnd_mv
.endc
.end
