VDTA ac bench: gm1, gm2, their -3 dB frequencies and their DC slopes
* vp - vn drives z, and z - agnd drives xp and xn. Every output is held at agnd by a 0 V source
* that measures its current. agnd and vb1 to vb4 come from the bench replicas until vdta_top is laid out.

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

.include benches/ac_figures.inc
.end
