* The ac bench's figures: gm1, gm2 into xp and into xn, their -3 dB frequencies and their DC checks.
* Every output is held at agnd by a 0 V source, vp and vz carry the ac drive in turn, and each DC
* check is the chord of a sweep from -5 mV to +5 mV against the ac value at 1 Hz.

.control
* GM1 AND ITS BANDWIDTH
alter @vp[acmag] = 1
alter @vz[acmag] = 0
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
dc vp -0.005 0.005 0.01
let last = length(i(vz)) - 1
let slope1 = (i(vz)[last] - i(vz)[0])/0.01
let gm1_dc_error = 100*abs(slope1 - ($gm1_ac))/abs($gm1_ac)
echo gm1_dc_error = $&gm1_dc_error
dc vz -0.005 0.005 0.01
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
