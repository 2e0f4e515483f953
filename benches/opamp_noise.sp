Operational amplifier input noise from 1 Hz to 1 kHz in unity feedback
.param vdd=3.3
.param bias_scale=1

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

* FOLLOWER
VCOMMON inp 0 {vdd/2} ac 1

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

XDUT vdd_dut 0 inp out out ibias opamp
.nodeset v(out)={vdd/2}

.options reltol=1e-6

* MEASUREMENT
.control
let valid = 1
op
unlet follows supply
let follows = abs(v(out) - v(inp))
let supply = i(VSENSE)
if follows le 5e-3 and supply ge 5e-6 and supply le 200e-6
else
  echo Error: opamp has no valid operating point in unity feedback
  print follows supply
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
  echo Error: opamp has a node outside the rails in unity feedback
  print inner_low inner_high
  let valid = 0
end
if valid eq 0
  quit 1
end
noise v(out) VCOMMON dec 20 1 1k
setplot noise2
let vn_uvrms = 1e6*inoise_total
print vn_uvrms
.endc
.end
