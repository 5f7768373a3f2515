Weak-inversion reference with an ideal mirror loop

* MODELS
.include header.spice

* PARAMETERS
.param supply_half=0.2
.param ratio=8
.param length=2579
.param loop_gain=1e5

* The default gmin of 1 pS across every junction adds a few pA, as much as the
* body currents at 0 and 27 °C, so it is lowered.
.option gmin=1e-15

* SOURCES
vdd vdd 0 {supply_half}
vss vss 0 {-supply_half}

* DEVICE UNDER TEST
* Zero-volt sources sense the pfet drains, the pfet bodies and the resistor
vdrain1 drain_p1 drain1 0
vdrain2 drain_p2 drain2 0
vbody1 bias_p body1 0
vbody2 bias_p body2 0
vresistor source2 resistor_top 0

XMP1 drain_p1 body1 vdd body1 sky130_fd_pr__pfet_01v8_lvt L=14 W=5 nf=1 ad=0.725 as=1.0875 pd=5.29 ps=7.935 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=4 m=4
XMP2 drain_p2 body2 vdd body2 sky130_fd_pr__pfet_01v8_lvt L=14 W=5 nf=1 ad=0.725 as=1.0875 pd=5.29 ps=7.935 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=4 m=4
XMN1 drain1 drain1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XMN2 drain2 drain1 source2 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=5 nf=1 ad=0.725 as=0.815625 pd=5.29 ps=5.95125 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=16 m=16
xresistor resistor_top vss vss sky130_fd_pr__res_xhigh_po_0p35 l={length}

* Ideal element: holds drain2 at drain1 by driving the shared pfet gate.
* Its output is limited to 0.3 V either side of ground, because an unlimited source
* lets the operating point settle with the gate at megavolts.
bloop bias_p 0 v=0.3*tanh({loop_gain}*v(drain2, drain1)/0.3)
.nodeset v(bias_p)=0.05 v(drain1)=-0.05 v(drain2)=-0.05

* Thermal voltage and ln K for the control block
bthermal thermal 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19
blog log_ratio 0 v=ln({ratio})

* CONTROL
.control
set num_threads=1
op

let ut = v(thermal)
let iref = i(vresistor)
let resistance = v(source2, vss)/iref
let ideal = ut*v(log_ratio)/resistance
let ideal_ratio = iref/ideal
let i_mn1 = i(vdrain1)
let i_mn2 = i(vdrain2)
let vgs_mn1 = v(drain1, vss)
let vgs_mn2 = v(drain1, source2)
let vds_mn2 = v(drain2, source2)
let v_r = v(source2, vss)
let vsd_mp1 = v(vdd, drain1)
let vsd_mp2 = v(vdd, drain2)
let v_gate = v(bias_p)
let loop_error = v(drain2, drain1)
let ibody_mp1 = -i(vbody1)
let ibody_mp2 = -i(vbody2)
let i_supply = -i(vdd)
let i_loop = -i(bloop)

echo ut = $&ut
echo iref = $&iref
echo resistance = $&resistance
echo ideal = $&ideal
echo ideal_ratio = $&ideal_ratio
echo i_mn1 = $&i_mn1
echo i_mn2 = $&i_mn2
echo vgs_mn1 = $&vgs_mn1
echo vgs_mn2 = $&vgs_mn2
echo vds_mn2 = $&vds_mn2
echo v_r = $&v_r
echo vsd_mp1 = $&vsd_mp1
echo vsd_mp2 = $&vsd_mp2
echo v_gate = $&v_gate
echo loop_error = $&loop_error
echo ibody_mp1 = $&ibody_mp1
echo ibody_mp2 = $&ibody_mp2
echo i_supply = $&i_supply
echo i_loop = $&i_loop
.endc

.end
