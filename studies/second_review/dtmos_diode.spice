DTMOS pfet_01v8_lvt diode at 1 nA and 3 nA

* MODELS
* Section name is replaced per run (sf, tt, fs)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* PARAMETERS
.param supply_half=0.2
.param length=4 finger_width=5
.param fingers=8 wide_fingers=24

* Junction areas and perimeters follow the finger layout. The kit wrapper
* defaults them to zero, which puts the body current off by about 700 times.
.subckt dtmos_pfet d g s w=40 l=4 nf=8
x1 d g s g sky130_fd_pr__pfet_01v8_lvt W={w} L={l} nf={nf}
+ as={floor((nf+2)/2)*w/nf*0.29} ad={floor((nf+1)/2)*w/nf*0.29}
+ ps={2*floor((nf+2)/2)*(w/nf+0.29)} pd={2*floor((nf+1)/2)*(w/nf+0.29)}
.ends dtmos_pfet

* The same device as one instance per finger, as Magic extracts it. ngspice picks the
* model bin from the instance W, so this form lands in another bin than W = 40, nf = 8.
* The nf + 1 strips are shared out evenly over the fingers.
.subckt dtmos_pfet_fingers d g s w=40 l=4 nf=8
x1 d g s g sky130_fd_pr__pfet_01v8_lvt W={w/nf} L={l} nf=1 m={nf}
+ as={(nf+1)*w/nf*0.29/(2*nf)} ad={(nf+1)*w/nf*0.29/(2*nf)}
+ ps={(nf+1)*2*(w/nf+0.29)/(2*nf)} pd={(nf+1)*2*(w/nf+0.29)/(2*nf)}
.ends dtmos_pfet_fingers

* SOURCES
vdd vdd 0 {supply_half}
vss vss 0 {-supply_half}

iforce_1na diode_1na vss 1n
iforce_3na diode_3na vss 3n
iforce_wide diode_wide vss 3n
iforce_shifted shifted_1na vss 1n
iforce_finger diode_finger vss 1n

* Copies take the diode voltage on gate and body with the drain at ground
egate_1na gate_1na 0 diode_1na 0 1
egate_3na gate_3na 0 diode_3na 0 1
egate_wide gate_wide 0 diode_wide 0 1
vcopy_1na copy_1na 0 0
vcopy_3na copy_3na 0 0
vcopy_wide copy_wide 0 0
egate_finger gate_finger 0 diode_finger 0 1
vcopy_finger copy_finger 0 0

* Shifted diode keeps VSD at VSG + 0.2 V so it stays saturated
vshift shift_gate_1na shifted_1na 0.2

* DEVICE UNDER TEST
* 40/4 diodes
xdiode_1na diode_1na diode_1na vdd dtmos_pfet w={fingers*finger_width} l={length} nf={fingers}
xdiode_3na diode_3na diode_3na vdd dtmos_pfet w={fingers*finger_width} l={length} nf={fingers}

* 120/4 diode
xdiode_wide diode_wide diode_wide vdd dtmos_pfet w={wide_fingers*finger_width} l={length} nf={wide_fingers}

* 40/4 shifted diode
xshifted_1na shifted_1na shift_gate_1na vdd dtmos_pfet w={fingers*finger_width} l={length} nf={fingers}

* 40/4 diode, one instance per finger
xdiode_finger diode_finger diode_finger vdd dtmos_pfet_fingers w={fingers*finger_width} l={length} nf={fingers}

* saturated copies
xcopy_1na copy_1na gate_1na vdd dtmos_pfet w={fingers*finger_width} l={length} nf={fingers}
xcopy_3na copy_3na gate_3na vdd dtmos_pfet w={fingers*finger_width} l={length} nf={fingers}
xcopy_wide copy_wide gate_wide vdd dtmos_pfet w={wide_fingers*finger_width} l={length} nf={wide_fingers}
xcopy_finger copy_finger gate_finger vdd dtmos_pfet_fingers w={fingers*finger_width} l={length} nf={fingers}

* CONTROL
.control
set num_threads=1
foreach t 0 27 60
  option temp=$t
  op

  let ut3 = 3*boltz*($t + 273.15)/echarge
  let vsg_1na = v(vdd) - v(diode_1na)
  let vsg_3na = v(vdd) - v(diode_3na)
  let vsg_wide = v(vdd) - v(diode_wide)
  let margin_1na = vsg_1na - ut3
  let margin_3na = vsg_3na - ut3
  let margin_wide = vsg_wide - ut3
  let copy_1na = i(vcopy_1na)
  let copy_3na = i(vcopy_3na)
  let copy_wide = i(vcopy_wide)
  let ratio_1na = copy_1na/1n
  let ratio_3na = copy_3na/3n
  let ratio_wide = copy_wide/3n
  let vsg_finger = v(vdd) - v(diode_finger)
  let margin_finger = vsg_finger - ut3
  let copy_finger = i(vcopy_finger)
  let ratio_finger = copy_finger/1n
  let vsg_shifted_1na = v(vdd) - v(shift_gate_1na)
  let vsd_shifted_1na = v(vdd) - v(shifted_1na)

  echo temp = $t
  print ut3
  print vsg_1na margin_1na copy_1na ratio_1na
  print vsg_3na margin_3na copy_3na ratio_3na
  print vsg_wide margin_wide copy_wide ratio_wide
  print vsg_finger margin_finger copy_finger ratio_finger
  print vsg_shifted_1na vsd_shifted_1na
end
.endc

.end
