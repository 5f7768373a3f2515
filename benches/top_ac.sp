VDTA top ac bench: gm1, gm2, their -3 dB frequencies and their DC slopes, on the core's own bias
* The ac bench's figures with agnd and vb1 to vb4 from vdta_bias in place of the bench replicas.
.include benches/vdta_top.inc
.include benches/ac_figures.inc
.end
