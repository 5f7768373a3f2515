xhigh_po resistor of 17.5 MOhm over section and temperature

* MODELS
* Section name is replaced per run (tt, ll, hh)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* PARAMETERS
.param length=2373
.param bias=0.1

* SOURCES
vbias top 0 {bias}

* DEVICE UNDER TEST
* One straight segment, substrate at the low end
* ngspice turns the voltage-dependent body resistor into a B source and drops
* the tc1 and tc2 of its model, so only the contact heads follow temperature.
xresistor top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}

* CONTROL
.control
set num_threads=1
foreach t 0 27 60
  option temp=$t
  op

  let r = -v(top)/i(vbias)

  echo temp = $t
  print r
end
.endc

.end
