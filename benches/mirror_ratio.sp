Cascode current mirror ratio
.param vdd=3.3
.param sense=1e3
.param swing={vdd/2}
.param drain=1.2
.param cascode=1.9

* The default reltol of 1e-3 leaves each current 0.1% uncertain, so the
* currents are solved to 1 ppm.
.options reltol=1e-6

* Reference currents are 5 uA for each reference finger.
.param reference_nfet_a=10u ratio_nfet_a=2
.param reference_pfet_b=20u ratio_pfet_b=1
.param reference_nfet_c=10u ratio_nfet_c=4
.param reference_nfet_odd=10u ratio_nfet_odd=2
.param reference_pfet_odd=20u ratio_pfet_odd=1
.csparam reference_nfet_a={reference_nfet_a} ratio_nfet_a={ratio_nfet_a}
.csparam reference_pfet_b={reference_pfet_b} ratio_pfet_b={ratio_pfet_b}
.csparam reference_nfet_c={reference_nfet_c} ratio_nfet_c={ratio_nfet_c}
.csparam reference_nfet_odd={reference_nfet_odd} ratio_nfet_odd={ratio_nfet_odd}
.csparam reference_pfet_odd={reference_pfet_odd} ratio_pfet_odd={ratio_pfet_odd}

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VDRAIN_N drain_n 0 {drain}
VDRAIN_P vdd drain_p {drain}
VCASCODE_N cascode_n 0 {cascode}
VCASCODE_P vdd cascode_p {cascode}

* The reference current is forced into DR, and a servo drives G until DR sits
* within about 1 mV of DO. It swings G through a tanh from 0 V to VDD, never
* beyond the rails. The nodesets spare ngspice the gmin stepping.

* NFET MIRROR A
IREF_NFET_A vdd nfet_a_dr {reference_nfet_a}
VDO_NFET_A drain_n nfet_a_do 0
BSERVO_NFET_A nfet_a_g 0 V = swing*(1 + tanh(sense*(v(nfet_a_dr) - v(drain_n))/swing))
XNFET_A nfet_a_dr nfet_a_do nfet_a_g cascode_n 0 0 mirror_nfet_a
.nodeset v(nfet_a_dr)={drain} v(nfet_a_g)=1.1

* PFET MIRROR B
IREF_PFET_B pfet_b_dr 0 {reference_pfet_b}
VDO_PFET_B pfet_b_do drain_p 0
BSERVO_PFET_B pfet_b_g 0 V = swing*(1 - tanh(sense*(v(drain_p) - v(pfet_b_dr))/swing))
XPFET_B pfet_b_dr pfet_b_do pfet_b_g cascode_p vdd vdd mirror_pfet_b
.nodeset v(pfet_b_dr)={vdd-drain} v(pfet_b_g)={vdd-1.3}

* NFET MIRROR C
IREF_NFET_C vdd nfet_c_dr {reference_nfet_c}
VDO_NFET_C drain_n nfet_c_do 0
BSERVO_NFET_C nfet_c_g 0 V = swing*(1 + tanh(sense*(v(nfet_c_dr) - v(drain_n))/swing))
XNFET_C nfet_c_dr nfet_c_do nfet_c_g cascode_n 0 0 mirror_nfet_c
.nodeset v(nfet_c_dr)={drain} v(nfet_c_g)=1.1

* NFET MIRROR ODD
IREF_NFET_ODD vdd nfet_odd_dr {reference_nfet_odd}
VDO_NFET_ODD drain_n nfet_odd_do 0
BSERVO_NFET_ODD nfet_odd_g 0 V = swing*(1 + tanh(sense*(v(nfet_odd_dr) - v(drain_n))/swing))
XNFET_ODD nfet_odd_dr nfet_odd_do nfet_odd_g cascode_n 0 0 mirror_nfet_odd
.nodeset v(nfet_odd_dr)={drain} v(nfet_odd_g)=1.1

* PFET MIRROR ODD
IREF_PFET_ODD pfet_odd_dr 0 {reference_pfet_odd}
VDO_PFET_ODD pfet_odd_do drain_p 0
BSERVO_PFET_ODD pfet_odd_g 0 V = swing*(1 - tanh(sense*(v(drain_p) - v(pfet_odd_dr))/swing))
XPFET_ODD pfet_odd_dr pfet_odd_do pfet_odd_g cascode_p vdd vdd mirror_pfet_odd
.nodeset v(pfet_odd_dr)={vdd-drain} v(pfet_odd_g)={vdd-1.3}

* MEASUREMENT
* The first operating point has every output 0.1 V nearer its source rail. An
* output that moves by more than 1% there has its cascode out of saturation.
* A value fails its check when it is missing or not a number. ngspice keeps a
* vector's old value when a new one cannot be read, so each check starts
* without the vectors of the one before. A run whose operating point fails a
* check quits with an error before it prints a figure.
.control
alter VDO_NFET_A dc=0.1
alter VDO_PFET_B dc=0.1
alter VDO_NFET_C dc=0.1
alter VDO_NFET_ODD dc=0.1
alter VDO_PFET_ODD dc=0.1
op
let moved_nfet_a = i(VDO_NFET_A)
let moved_pfet_b = i(VDO_PFET_B)
let moved_nfet_c = i(VDO_NFET_C)
let moved_nfet_odd = i(VDO_NFET_ODD)
let moved_pfet_odd = i(VDO_PFET_ODD)
alter VDO_NFET_A dc=0
alter VDO_PFET_B dc=0
alter VDO_NFET_C dc=0
alter VDO_NFET_ODD dc=0
alter VDO_PFET_ODD dc=0
op
let valid = 1
unlet held gate moved
let held = abs(v(nfet_a_dr) - v(drain_n))
let gate = v(nfet_a_g)/v(vdd)
let moved = abs(op1.moved_nfet_a/i(VDO_NFET_A) - 1)
if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01
else
  echo Error: mirror_nfet_a has no valid operating point
  print held gate moved
  let valid = 0
end
unlet held gate moved
let held = abs(v(pfet_b_dr) - v(drain_p))
let gate = v(pfet_b_g)/v(vdd)
let moved = abs(op1.moved_pfet_b/i(VDO_PFET_B) - 1)
if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01
else
  echo Error: mirror_pfet_b has no valid operating point
  print held gate moved
  let valid = 0
end
unlet held gate moved
let held = abs(v(nfet_c_dr) - v(drain_n))
let gate = v(nfet_c_g)/v(vdd)
let moved = abs(op1.moved_nfet_c/i(VDO_NFET_C) - 1)
if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01
else
  echo Error: mirror_nfet_c has no valid operating point
  print held gate moved
  let valid = 0
end
unlet held gate moved
let held = abs(v(nfet_odd_dr) - v(drain_n))
let gate = v(nfet_odd_g)/v(vdd)
let moved = abs(op1.moved_nfet_odd/i(VDO_NFET_ODD) - 1)
if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01
else
  echo Error: mirror_nfet_odd has no valid operating point
  print held gate moved
  let valid = 0
end
unlet held gate moved
let held = abs(v(pfet_odd_dr) - v(drain_p))
let gate = v(pfet_odd_g)/v(vdd)
let moved = abs(op1.moved_pfet_odd/i(VDO_PFET_ODD) - 1)
if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01
else
  echo Error: mirror_pfet_odd has no valid operating point
  print held gate moved
  let valid = 0
end
if valid eq 0
  quit 1
end

let ratio_error_nfet_a_pct = 100*(i(VDO_NFET_A)/(ratio_nfet_a*reference_nfet_a) - 1)
let ratio_error_pfet_b_pct = 100*(i(VDO_PFET_B)/(ratio_pfet_b*reference_pfet_b) - 1)
let ratio_error_nfet_c_pct = 100*(i(VDO_NFET_C)/(ratio_nfet_c*reference_nfet_c) - 1)
let ratio_error_nfet_odd_pct = 100*(i(VDO_NFET_ODD)/(ratio_nfet_odd*reference_nfet_odd) - 1)
let ratio_error_pfet_odd_pct = 100*(i(VDO_PFET_ODD)/(ratio_pfet_odd*reference_pfet_odd) - 1)
print ratio_error_nfet_a_pct
print ratio_error_pfet_b_pct
print ratio_error_nfet_c_pct
print ratio_error_nfet_odd_pct
print ratio_error_pfet_odd_pct
let ratio_error_pct = ratio_error_nfet_a_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_pfet_b_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_nfet_c_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_nfet_odd_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_pfet_odd_pct
print ratio_error_pct
.endc
.end
