Operational amplifier DC figures: gain, CMRR, PSRR, supply current and offset
.param vdd=3.3
.param bias_scale=1
.param common_low=1.2
.csparam common_low={common_low}

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VSENSE vdd vdd_dut 0

* MASTER BIAS MODEL
* The master bias holds a PTAT voltage across its source resistor R1, two
* res_xhigh_po units of 0.69 x 12 um, and its outputs copy the current. The model
* puts 78.11 mV x (T/300.15 K)^0.963 across the same two units, so it follows the
* resistor corners and mismatch as the cell does. V0 and the exponent are fitted
* to the cell at tt from -40 to 125 C by benches/bias_model.py. It is fed from
* VSUPPLY directly, so the supply current below is the amplifier's own.
BPTAT ptat 0 V = 78.11m*((temper + 273.15)/300.15)**0.963
XRBIAS_0 ptat rbias_1 0 sky130_fd_pr__res_xhigh_po_0p69 L=12
XRBIAS_1 rbias_1 rbias_sense 0 sky130_fd_pr__res_xhigh_po_0p69 L=12
VRBIAS rbias_sense 0 0
FBIAS vdd ibias VRBIAS {bias_scale}

* INPUTS AND SERVO
* The servo holds OUT at VDD/2 by moving the differential input, bounded to
* +-0.5 V by a tanh. With its gain of 1000 OUT stays within 1 uV of the
* reference for each mV of offset.
VCOMMON common 0 {vdd/2} ac 0
VREFERENCE reference 0 {vdd/2} ac 0
BSERVO difference 0 V = 0.5*tanh(1000*(v(reference) - v(out))/0.5)
EPLUS inp common difference 0 0.5
EMINUS inn common difference 0 -0.5

* LOAD
* R4 of stage 2, four res_xhigh_po units of 5.73 x 60 um (about 21 kOhm each),
* returned to VDD/2, and the 10 pF of VOUT.
VLOAD load_return 0 {vdd/2}
XRLOAD_0 out rload_1 0 sky130_fd_pr__res_xhigh_po_5p73 L=60
XRLOAD_1 rload_1 rload_2 0 sky130_fd_pr__res_xhigh_po_5p73 L=60
XRLOAD_2 rload_2 rload_3 0 sky130_fd_pr__res_xhigh_po_5p73 L=60
XRLOAD_3 rload_3 load_return 0 sky130_fd_pr__res_xhigh_po_5p73 L=60
CLOAD out 0 10p

* The res_xhigh_po body turns to a negative resistance above about 140 V a
* unit, and gmin stepping, which every op of this deck goes through, once
* settled with the load's inner nodes at +234 and -465 V, OUT 3.4 V off and
* 34 mA of supply (sf, 125 C, 2.97 V, 1.2 V of common mode). Diodes to 0.3 V
* beyond the rails keep the inner nodes out of that region. In a valid state
* they carry nothing, because the checks below hold every node within 0.1 V
* of the rails.
.model clamp d(is=1e-15 n=1)
VCLAMP_HIGH clamp_high vdd 0.3
VCLAMP_LOW clamp_low 0 -0.3
DHIGH_1 rload_1 clamp_high clamp
DHIGH_2 rload_2 clamp_high clamp
DHIGH_3 rload_3 clamp_high clamp
DLOW_1 clamp_low rload_1 clamp
DLOW_2 clamp_low rload_2 clamp
DLOW_3 clamp_low rload_3 clamp

XDUT vdd_dut 0 inp inn out ibias opamp
.nodeset v(out)={vdd/2} v(difference)=0

.options reltol=1e-6

* MEASUREMENT
* Each check passes only through its if branch, so a missing or NaN value
* fails. The small-signal figures come from ac runs at 0.1 Hz around the
* servoed point, in which the servo closes the loop and v(difference) is the
* input-referred error.
.control
let valid = 1
op
unlet railed settled supply bias
let railed = abs(v(difference))
let settled = abs(v(out) - v(reference))
let supply = i(VSENSE)
let bias = v(ibias)
if railed le 0.4 and settled le 1e-3 and supply ge 5e-6 and supply le 200e-6 and bias ge 0.3 and bias le 1.6
else
  echo Error: opamp has no valid operating point at VDD/2
  print railed settled supply bias
  let valid = 0
end
unlet inner inner_low inner_high
let inner = vector(18) - 100
let inner[0] = v(xdut.tail)
let inner[1] = v(xdut.fold_a)
let inner[2] = v(xdut.fold_b)
let inner[3] = v(xdut.sum_a_top)
let inner[4] = v(xdut.sum_a_bottom)
let inner[5] = v(xdut.mirror_a)
let inner[6] = v(xdut.mirror_b)
let inner[7] = v(xdut.gate_p)
let inner[8] = v(xdut.gate_n)
let inner[9] = v(xdut.pbias)
let inner[10] = v(xdut.pcas)
let inner[11] = v(xdut.ncas)
let inner[12] = v(xdut.ab_p)
let inner[13] = v(xdut.ab_n)
let inner[14] = v(out)
let inner[15] = v(rload_1)
let inner[16] = v(rload_2)
let inner[17] = v(rload_3)
let inner_low = vecmin(inner)
let inner_high = vecmax(inner) - v(vdd)
if inner_low ge -0.1 and inner_high le 0.1
else
  echo Error: opamp has a node outside the rails at VDD/2
  print inner_low inner_high
  let valid = 0
end
if valid eq 0
  quit 1
end
let idd_ua = 1e6*supply
let offset_mv = 1000*v(difference)
set point_mid = $curplot

alter VREFERENCE acmag=1
ac lin 1 0.1 0.1
let dc_gain_db = db(v(out)/v(difference))
set small_gain = $curplot
alter VREFERENCE acmag=0
alter VCOMMON acmag=1
ac lin 1 0.1 0.1
let cmrr_mid_db = -db(v(difference))
set small_common = $curplot
alter VCOMMON acmag=0
alter VSUPPLY acmag=1
ac lin 1 0.1 0.1
let psrr_db = -db(v(difference))
set small_supply = $curplot
alter VSUPPLY acmag=0

* A3's lowest input common mode
alter VCOMMON dc=common_low
op
unlet railed settled supply
let railed = abs(v(difference))
let settled = abs(v(out) - v(reference))
let supply = i(VSENSE)
if railed le 0.4 and settled le 1e-3 and supply ge 5e-6 and supply le 200e-6
else
  echo Error: opamp has no valid operating point at an input common mode of 1.2 V
  print railed settled supply
  let valid = 0
end
unlet inner inner_low inner_high
let inner = vector(18) - 100
let inner[0] = v(xdut.tail)
let inner[1] = v(xdut.fold_a)
let inner[2] = v(xdut.fold_b)
let inner[3] = v(xdut.sum_a_top)
let inner[4] = v(xdut.sum_a_bottom)
let inner[5] = v(xdut.mirror_a)
let inner[6] = v(xdut.mirror_b)
let inner[7] = v(xdut.gate_p)
let inner[8] = v(xdut.gate_n)
let inner[9] = v(xdut.pbias)
let inner[10] = v(xdut.pcas)
let inner[11] = v(xdut.ncas)
let inner[12] = v(xdut.ab_p)
let inner[13] = v(xdut.ab_n)
let inner[14] = v(out)
let inner[15] = v(rload_1)
let inner[16] = v(rload_2)
let inner[17] = v(rload_3)
let inner_low = vecmin(inner)
let inner_high = vecmax(inner) - v(vdd)
if inner_low ge -0.1 and inner_high le 0.1
else
  echo Error: opamp has a node outside the rails at an input common mode of 1.2 V
  print inner_low inner_high
  let valid = 0
end
if valid eq 0
  quit 1
end
alter VREFERENCE acmag=1
ac lin 1 0.1 0.1
let dc_gain_low_db = db(v(out)/v(difference))
set small_gain_low = $curplot
alter VREFERENCE acmag=0
alter VCOMMON acmag=1
ac lin 1 0.1 0.1
let cmrr_low_db = -db(v(difference))

let idd_ua = {$point_mid}.idd_ua
let offset_mv = {$point_mid}.offset_mv
let dc_gain_mid_db = {$small_gain}.dc_gain_db
let dc_gain_low_db = {$small_gain_low}.dc_gain_low_db
let psrr_db = {$small_supply}.psrr_db
let cmrr_db = {$small_common}.cmrr_mid_db
print idd_ua
print offset_mv
print psrr_db
print cmrr_db
print cmrr_low_db
print dc_gain_mid_db
print dc_gain_low_db
let dc_gain_db = dc_gain_mid_db
print dc_gain_db
let dc_gain_db = dc_gain_low_db
print dc_gain_db
.endc
.end
