* Replica bias of the VDTA benches, in place of vdta_bias until it exists. These are the replica
* circuits of the window study (doc/sizing.rst, Window study), and replica_ota.spice is its OTA
* netlist, which make writes from design/vdta.toml. The B sources are ideal loops and stay in the
* benches, never in the block. Each loop has a gain of 3000 and is bounded to 0.35 V, as in the study,
* but by x/sqrt(1 + x^2) in place of tanh. Its slope then falls off slowly enough for Newton to
* converge from a cold start in a few tens of iterations, where tanh needs gmin stepping at every
* operating point, which takes minutes on an extracted core. An unbounded loop latches with vb far
* outside the supply.

* DESIGN VALUES
* Ib of design/bias.toml at 27 C, scaled with T as UT ln(K)/R with R flat; the clamp of design/vdta.toml [rules]
.param ib_nominal = 2.1208n
.param clamp_k = 3
.param clamp_extra = 0.025
.param clamp_centre = 0
.include build/benches/replica_ota.spice

* SUPPLIES
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}
vddc vddc 0 {vdd/2}
vagnd agnd 0 0

* BIAS OF ONE OTA
* vb_tail holds the tail units at Ib with their drain at the common source of the replica branch xr,
* and vb_out holds the output of the replica OTA xn at agnd with no load
.subckt replica_bias agnd vb_out vb_tail vdd vss
xr agnd agnd agnd agnd vb_out vb_tail vdd vss replica_ota
xtail qt vb_tail vdd replica_tail
bib qt vss i = ib_nominal*(temper+273.15)/300.15
btail vb_tail 0 v = 3000*v(qt,xr.cs)/sqrt(1+(3000*v(qt,xr.cs)/0.35)**2)
xn agnd agnd nz agnd vb_out vb_tail vdd vss replica_ota
bout vb_out 0 v = 3000*v(nz,agnd)/sqrt(1+(3000*v(nz,agnd)/0.35)**2)
.ends replica_bias

xbias1 agnd rb1 rb2 vdd vss replica_bias
xbias2 agnd rb3 rb4 vdd vss replica_bias

* HELD BIAS OF THE CORE
* The core takes vb1 to vb4 from sources that the control lines below set to the replicas' values
* after every operating point. The replicas hold their outputs as ideal sources, so the core cannot
* load them, and the figures are those of the core wired to the loops. Newton then solves the core
* at a fixed bias, where through the loops' swings it failed to converge on the extracted core.
vheld1 vb1 0 0
vheld2 vb2 0 0
vheld3 vb3 0 0
vheld4 vb4 0 0
bmargin margin 0 v = clamp_k*8.617333262e-5*(temper+273.15)+clamp_extra
bcentre centre 0 v = clamp_centre

* AGND
* agnd sits at the centre unless the replica tail or pair of OTA 1 would have less than the clamp
* margin across it, and then just far enough to give them that, as in the window study. The tail's
* VSD falls and the pair's rises one for one with agnd, because the pair's VSG is set by its current,
* so each limit is found by Newton steps of unit slope from the centre, a few operating points in
* all. A DC sweep, as the study has it, is too slow here, because under the HSPICE compatibility of
* the sign-off runs every point of a sweep restarts with gmin stepping. A limit beyond a rail is
* taken at the rail, and a limit that does not settle voids the run.
.control
set num_threads=1
op
foreach index 1 2 3 4
  let held = v(rb$index)
  alter vheld$index $&held
end
let centre = v(centre)
set ground = $&centre
* TAIL LIMIT, BELOW THE CENTRE
let short = v(vdd) - v(xbias1.xr.cs) - v(margin)
if short < 0
  repeat 20
    let trial = ($ground) + short
    if trial < -0.2
      set ground = -0.2
      break
    end
    set ground = $&trial
    alter vagnd $ground
    op
    foreach index 1 2 3 4
      let held = v(rb$index)
      alter vheld$index $&held
    end
    let short = v(vdd) - v(xbias1.xr.cs) - v(margin)
    if abs(short) < 1e-6
      break
    end
  end
  if abs(short) > 1e-6
    if abs($ground) < 0.2
      echo agnd: the tail limit did not settle
      let void = the_limit_did_not_settle
    end
  end
end
alter vagnd $ground
op
foreach index 1 2 3 4
  let held = v(rb$index)
  alter vheld$index $&held
end
* PAIR LIMIT, ABOVE THE CENTRE
let short = v(xbias1.xr.cs) - v(xbias1.xr.d4) - v(margin)
if short < 0
  repeat 20
    let trial = ($ground) - short
    if trial > 0.2
      set ground = 0.2
      break
    end
    set ground = $&trial
    alter vagnd $ground
    op
    foreach index 1 2 3 4
      let held = v(rb$index)
      alter vheld$index $&held
    end
    let short = v(xbias1.xr.cs) - v(xbias1.xr.d4) - v(margin)
    if abs(short) < 1e-6
      break
    end
  end
  if abs(short) > 1e-6
    if abs($ground) < 0.2
      echo agnd: the pair limit did not settle
      let void = the_limit_did_not_settle
    end
  end
end
alter vagnd $ground
op
foreach index 1 2 3 4
  let held = v(rb$index)
  alter vheld$index $&held
end
.endc
