Cascode current mirror ratio
.param vdd=3.3
.param sense=1e3
.param swing={vdd/2}
.param drain=1.5
.param cascode=1.7

* The default reltol of 1e-3 leaves each current 0.1% uncertain, so the
* currents are solved to 1 ppm.
.options reltol=1e-6

* With the default pivot threshold of 1e-3, Newton stalls in some mismatch
* samples of the extracted mirrors at ff_cold and sf_cold, and gmin and source
* stepping fail as well. A threshold of 0.5 makes the solver take larger
* pivots, and those samples then converge.
.options pivrel=0.5

* Reference currents are 5 uA for each reference finger.
.param reference_nmos_a=10u ratio_nmos_a=2
.param reference_pmos_b=20u ratio_pmos_b=1
.param reference_nmos_odd=10u ratio_nmos_odd=2
.csparam reference_nmos_a={reference_nmos_a} ratio_nmos_a={ratio_nmos_a}
.csparam reference_pmos_b={reference_pmos_b} ratio_pmos_b={ratio_pmos_b}
.csparam reference_nmos_odd={reference_nmos_odd} ratio_nmos_odd={ratio_nmos_odd}

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VDRAIN_N drain_n 0 {drain}
VDRAIN_P vdd drain_p {drain}
VCASCODE_N cascode_n 0 {cascode}
VCASCODE_P vdd cascode_p {cascode}

* The reference current is forced into DR, and a servo drives G until DR sits
* within about 1 mV of DO. It swings G through a tanh from 0 V to VDD, never
* beyond the rails. The nodesets set the start, and ngspice still steps gmin at ff_cold and fs_hot.

* NMOS MIRROR A
IREF_NMOS_A vdd nmos_a_dr {reference_nmos_a}
VDO_NMOS_A drain_n nmos_a_do 0
BSERVO_NMOS_A nmos_a_g 0 V = swing*(1 + tanh(sense*(v(nmos_a_dr) - v(drain_n))/swing))
XNMOS_A nmos_a_dr nmos_a_do nmos_a_g cascode_n 0 0 mirror_nmos_a
.nodeset v(nmos_a_dr)={drain} v(nmos_a_g)=0.82

* PMOS MIRROR B
IREF_PMOS_B pmos_b_dr 0 {reference_pmos_b}
VDO_PMOS_B pmos_b_do drain_p 0
BSERVO_PMOS_B pmos_b_g 0 V = swing*(1 - tanh(sense*(v(drain_p) - v(pmos_b_dr))/swing))
XPMOS_B pmos_b_dr pmos_b_do pmos_b_g cascode_p vdd vdd mirror_pmos_b
.nodeset v(pmos_b_dr)={vdd-drain} v(pmos_b_g)={vdd-1.05}

* NMOS MIRROR ODD
IREF_NMOS_ODD vdd nmos_odd_dr {reference_nmos_odd}
VDO_NMOS_ODD drain_n nmos_odd_do 0
BSERVO_NMOS_ODD nmos_odd_g 0 V = swing*(1 + tanh(sense*(v(nmos_odd_dr) - v(drain_n))/swing))
XNMOS_ODD nmos_odd_dr nmos_odd_do nmos_odd_g cascode_n 0 0 mirror_nmos_odd
.nodeset v(nmos_odd_dr)={drain} v(nmos_odd_g)=0.82

* MEASUREMENT
* The first operating point has every output 0.1 V nearer its source rail. An
* output that moves by more than 1% there has its cascode out of saturation.
* A value fails its check when it is missing or not a number. ngspice keeps a
* vector's old value when a new one cannot be read, so each check starts
* without the vectors of the one before. A run whose operating point fails a
* check quits with an error before it prints a figure.
.control
alter VDO_NMOS_A dc=0.1
alter VDO_PMOS_B dc=0.1
alter VDO_NMOS_ODD dc=0.1
op
let moved_nmos_a = i(VDO_NMOS_A)
let moved_pmos_b = i(VDO_PMOS_B)
let moved_nmos_odd = i(VDO_NMOS_ODD)
alter VDO_NMOS_A dc=0
alter VDO_PMOS_B dc=0
alter VDO_NMOS_ODD dc=0
op
let valid = 1
unlet held gate moved
let held = abs(v(nmos_a_dr) - v(drain_n))
let gate = v(nmos_a_g)/v(vdd)
let moved = abs(op1.moved_nmos_a/i(VDO_NMOS_A) - 1)
if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01
else
  echo Error: mirror_nmos_a has no valid operating point
  print held gate moved
  let valid = 0
end
unlet held gate moved
let held = abs(v(pmos_b_dr) - v(drain_p))
let gate = v(pmos_b_g)/v(vdd)
let moved = abs(op1.moved_pmos_b/i(VDO_PMOS_B) - 1)
if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01
else
  echo Error: mirror_pmos_b has no valid operating point
  print held gate moved
  let valid = 0
end
unlet held gate moved
let held = abs(v(nmos_odd_dr) - v(drain_n))
let gate = v(nmos_odd_g)/v(vdd)
let moved = abs(op1.moved_nmos_odd/i(VDO_NMOS_ODD) - 1)
if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01
else
  echo Error: mirror_nmos_odd has no valid operating point
  print held gate moved
  let valid = 0
end
if valid eq 0
  quit 1
end

let ratio_error_nmos_a_pct = 100*(i(VDO_NMOS_A)/(ratio_nmos_a*reference_nmos_a) - 1)
let ratio_error_pmos_b_pct = 100*(i(VDO_PMOS_B)/(ratio_pmos_b*reference_pmos_b) - 1)
let ratio_error_nmos_odd_pct = 100*(i(VDO_NMOS_ODD)/(ratio_nmos_odd*reference_nmos_odd) - 1)
print ratio_error_nmos_a_pct
print ratio_error_pmos_b_pct
print ratio_error_nmos_odd_pct
let ratio_error_pct = ratio_error_nmos_a_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_pmos_b_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_nmos_odd_pct
print ratio_error_pct
.endc
.end
