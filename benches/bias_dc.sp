Master bias DC figures: output currents against the temperature model, supply current and output resistance
.param vdd=3.3

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VSENSE vdd vdd_dut 0

* MODEL
* The op-amp benches' model of the master bias: 78.11 mV x (T/300.15 K)^0.963
* across R1's two units, fitted by benches/bias_model.py.
BPTAT ptat 0 V = 78.11m*((temper + 273.15)/300.15)**0.963
XRMODEL_0 ptat rmodel_1 0 sky130_fd_pr__res_xhigh_po_0p69 L=12
XRMODEL_1 rmodel_1 rmodel_sense 0 sky130_fd_pr__res_xhigh_po_0p69 L=12
VMODEL rmodel_sense 0 0

* LOADS
* Each output feeds an NMOS diode of the op-amp's MB1 size through a 0 V
* sense source. VO1 also moves IA1 to 0.5 V and 1.6 V for the output
* resistance.
VO1 ia1 d1 0
VO2 ia2 d2 0
VO3 ia3 d3 0
VO4 iwin d4 0
VO5 iidd d5 0
XD1_0 d1 d1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD1_1 d1 d1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD2_0 d2 d2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD2_1 d2 d2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD3_0 d3 d3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD3_1 d3 d3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD4_0 d4 d4 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD4_1 d4 d4 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD5_0 d5 d5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4
XD5_1 d5 d5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4

* NEWTON CLAMPS
* Newton's iterations on the kit's res_xhigh_po have sent inner nodes of the
* cell to 1e100 V and more, where the unit's expression overflows, and ended
* in states with R1's node at 5 kV (tt, -40 C); gmin and source stepping did
* not mend this in 6 of 50 runs with mismatch. Diodes to 0.3 V beyond the rails
* hold the cell's nodes in reach. In a valid state they carry nothing, because
* the checks below hold these nodes between the rails.
.model clamp d(is=1e-15 n=1)
VCLAMP_HIGH clamp_high vdd 0.3
VCLAMP_LOW clamp_low 0 -0.3
DHIGH_nr xdut.nr clamp_high clamp
DLOW_nr clamp_low xdut.nr clamp
DHIGH_ng xdut.ng clamp_high clamp
DLOW_ng clamp_low xdut.ng clamp
DHIGH_nc xdut.nc clamp_high clamp
DLOW_nc clamp_low xdut.nc clamp
DHIGH_pg xdut.pg clamp_high clamp
DLOW_pg clamp_low xdut.pg clamp
DHIGH_pc xdut.pc clamp_high clamp
DLOW_pc clamp_low xdut.pc clamp
DHIGH_n1 xdut.n1 clamp_high clamp
DLOW_n1 clamp_low xdut.n1 clamp
DHIGH_n2 xdut.n2 clamp_high clamp
DLOW_n2 clamp_low xdut.n2 clamp
DHIGH_p1 xdut.p1 clamp_high clamp
DLOW_p1 clamp_low xdut.p1 clamp
DHIGH_p2 xdut.p2 clamp_high clamp
DLOW_p2 clamp_low xdut.p2 clamp
DHIGH_start xdut.start clamp_high clamp
DLOW_start clamp_low xdut.start clamp
* The nodes between R1's, RN's and RP's units are clamped as well: without
* them gmin stepping at -40 C sent a unit's inner node to 1e176 V, where its
* body expression overflowed and voided the run (tt, -40 C, 2.97 V).
DHIGH_rn_1 xdut.rn_1 clamp_high clamp
DLOW_rn_1 clamp_low xdut.rn_1 clamp
DHIGH_rn_2 xdut.rn_2 clamp_high clamp
DLOW_rn_2 clamp_low xdut.rn_2 clamp
DHIGH_rn_3 xdut.rn_3 clamp_high clamp
DLOW_rn_3 clamp_low xdut.rn_3 clamp
DHIGH_rn_4 xdut.rn_4 clamp_high clamp
DLOW_rn_4 clamp_low xdut.rn_4 clamp
DHIGH_rn_5 xdut.rn_5 clamp_high clamp
DLOW_rn_5 clamp_low xdut.rn_5 clamp
DHIGH_rn_6 xdut.rn_6 clamp_high clamp
DLOW_rn_6 clamp_low xdut.rn_6 clamp
DHIGH_rn_7 xdut.rn_7 clamp_high clamp
DLOW_rn_7 clamp_low xdut.rn_7 clamp
DHIGH_rp_1 xdut.rp_1 clamp_high clamp
DLOW_rp_1 clamp_low xdut.rp_1 clamp
DHIGH_rp_2 xdut.rp_2 clamp_high clamp
DLOW_rp_2 clamp_low xdut.rp_2 clamp
DHIGH_rp_3 xdut.rp_3 clamp_high clamp
DLOW_rp_3 clamp_low xdut.rp_3 clamp
DHIGH_rp_4 xdut.rp_4 clamp_high clamp
DLOW_rp_4 clamp_low xdut.rp_4 clamp
DHIGH_rp_5 xdut.rp_5 clamp_high clamp
DLOW_rp_5 clamp_low xdut.rp_5 clamp
DHIGH_rp_6 xdut.rp_6 clamp_high clamp
DLOW_rp_6 clamp_low xdut.rp_6 clamp
DHIGH_rp_7 xdut.rp_7 clamp_high clamp
DLOW_rp_7 clamp_low xdut.rp_7 clamp
DHIGH_rp_8 xdut.rp_8 clamp_high clamp
DLOW_rp_8 clamp_low xdut.rp_8 clamp
DHIGH_rp_9 xdut.rp_9 clamp_high clamp
DLOW_rp_9 clamp_low xdut.rp_9 clamp
DHIGH_r1_1 xdut.r1_1 clamp_high clamp
DLOW_r1_1 clamp_low xdut.r1_1 clamp

XDUT vdd_dut 0 ia1 ia2 ia3 iwin iidd bias

* Without a start near the running point, Newton's method reaches it only
* through gmin stepping, on which the resistor model's body term overflows.
.nodeset v(xdut.ng)=0.75 v(xdut.nc)=1.05 v(xdut.pg)={vdd - 1.25} v(xdut.pc)={vdd - 1.65} v(xdut.nr)=0.07
+ v(xdut.n1)=0.25 v(xdut.n2)=0.25 v(xdut.start)=0 v(xdut.p1)={vdd - 0.35} v(xdut.p2)={vdd - 0.35}

.options reltol=1e-6

* MEASUREMENT
* Each check passes only through its if branch, so a missing or NaN value
* fails. Each output mirrors the master current 1:1, so output_ua is IA1's
* current at the operating point.
.control
let valid = 1
op
unlet pin_low pin_high supply
let pins = vector(5)
let pins[0] = v(ia1)
let pins[1] = v(ia2)
let pins[2] = v(ia3)
let pins[3] = v(iwin)
let pins[4] = v(iidd)
let pin_low = vecmin(pins)
let pin_high = vecmax(pins)
let supply = i(VSENSE)
if pin_low ge 0.3 and pin_high le 1.6 and supply ge 1e-6 and supply le 50e-6 and v(xdut.start) ge 0 and v(xdut.start) le 0.2 and v(xdut.nr) ge 0.03 and v(xdut.nr) le 0.3 and v(xdut.ng) ge 0 and v(xdut.ng) le v(vdd) and v(xdut.nc) ge 0 and v(xdut.nc) le v(vdd) and v(xdut.pg) ge 0 and v(xdut.pg) le v(vdd) and v(xdut.pc) ge 0 and v(xdut.pc) le v(vdd)
else
  echo Error: bias has no valid operating point
  print pin_low pin_high supply
  let valid = 0
end
if valid eq 0
  quit 1
end
let outputs = vector(5)
let outputs[0] = i(VO1)
let outputs[1] = i(VO2)
let outputs[2] = i(VO3)
let outputs[3] = i(VO4)
let outputs[4] = i(VO5)
let ratios = outputs/i(VMODEL)
let output_ua = 1e6*outputs[0]
let idd_ua = 1e6*supply
set point = $curplot


* IA1 is moved by VO1 to 0.5 V and to 1.6 V, in two steps each because the
* diode's voltage follows the current.
let target = 0.5
let shift = target - v(d1)
alter VO1 dc = shift
op
let shift = {$point}.target - v(d1)
alter VO1 dc = shift
op
unlet pin
let pin = v(ia1)
if abs(pin - 0.5) le 1e-3
else
  echo Error: bias output IA1 does not reach 0.5 V
  print pin
  let valid = 0
end
if valid eq 0
  quit 1
end
let current_low = i(VO1)
let pin_low = v(ia1)
set point_low = $curplot
let shift = 1.6 - v(d1)
alter VO1 dc = shift
op
let shift = 1.6 - v(d1)
alter VO1 dc = shift
op
unlet pin
let pin = v(ia1)
if abs(pin - 1.6) le 1e-3
else
  echo Error: bias output IA1 does not reach 1.6 V
  print pin
  let valid = 0
end
if valid eq 0
  quit 1
end
let slope = (i(VO1) - {$point_low}.current_low)/(v(ia1) - {$point_low}.pin_low)
let output_change_pct = 100*1.1*slope/{$point_low}.current_low
set point_resistance = $curplot

* The supply is moved to 2.97 V and to 3.63 V by alterparam and reset, so the
* nodesets follow it, and IA1 is brought back to 1.6 V at each, for the
* output's change over the supply. With the supply altered alone, the op at
* 2.97 V started from nodesets set for 3.63 V and found the zero-current state
* in one sample at ff_cold. reset keeps the sample's mismatch. A move that
* leaves the output more than 10% from the operating point's has left the
* designed state.
alterparam vdd = 2.97
reset
op
let shift = 1.6 - v(d1)
alter VO1 dc = shift
op
let shift = 1.6 - v(d1)
alter VO1 dc = shift
op
unlet stepped
let stepped = i(VO1)/{$point}.outputs[0]
if stepped ge 0.9 and stepped le 1.1
else
  echo Error: bias output at 2.97 V is not near its operating point
  print stepped
  let valid = 0
end
let current_bottom = i(VO1)
set point_bottom = $curplot
alterparam vdd = 3.63
reset
op
let shift = 1.6 - v(d1)
alter VO1 dc = shift
op
let shift = 1.6 - v(d1)
alter VO1 dc = shift
op
unlet stepped
let stepped = i(VO1)/{$point}.outputs[0]
if stepped ge 0.9 and stepped le 1.1
else
  echo Error: bias output at 3.63 V is not near its operating point
  print stepped
  let valid = 0
end
if valid eq 0
  quit 1
end
let supply_change_pct = 100*(i(VO1)/{$point_bottom}.current_bottom - 1)
set point_supply = $curplot

let model_ratio = {$point}.ratios[0]
print model_ratio
let model_ratio = {$point}.ratios[1]
print model_ratio
let model_ratio = {$point}.ratios[2]
print model_ratio
let model_ratio = {$point}.ratios[3]
print model_ratio
let model_ratio = {$point}.ratios[4]
print model_ratio
let output_ua = {$point}.output_ua
let idd_ua = {$point}.idd_ua
print output_ua
print idd_ua
let output_change_pct = {$point_resistance}.output_change_pct
print output_change_pct
let supply_change_pct = {$point_supply}.supply_change_pct
print supply_change_pct
.endc
.end
