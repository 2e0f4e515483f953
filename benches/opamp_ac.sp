Operational amplifier loop gain in unity feedback: gain-bandwidth and phase margin
.param vdd=3.3
.param bias_scale=1
.param common_low=1.2
.csparam common_low={common_low}
.csparam vdd={vdd}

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

* LOOP
* The loop is broken at INN by Tian's two runs: VPROBE in series and IPROBE
* into INN. Both carry no DC, so the follower keeps its operating point and
* the loading on each side of the break.
VCOMMON inp 0 {vdd/2}
VPROBE inn out dc 0 ac 1
IPROBE 0 inn dc 0 ac 0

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
.nodeset v(out)={vdd/2}

.options reltol=1e-6

* MEASUREMENT
* Port a is OUT and port b is INN. The two runs give the admittance matrix
* of the network at the break, and T = (y_ab + y_ba)/(y_aa + y_bb), so that
* 1 + T vanishes where the closed loop has its poles. Phase margin is 180
* degrees plus the phase of T where |T| falls through 1. A loop whose gain at 10 Hz is
* under 100 or lags by more than 90 degrees (inputs swapped, a latched output)
* voids the run.
.control
let valid = 1
let common = vector(3)
let common[0] = common_low
let common[1] = vdd/2
let common[2] = vdd/2 + 0.5
let index = 0
while index lt 3
  alter VCOMMON dc=common[index]
  op
  unlet follows supply
  let follows = abs(v(out) - v(inp))
  let supply = i(VSENSE)
  if follows le 5e-3 and supply ge 5e-6 and supply le 200e-6
  else
    echo Error: opamp has no valid operating point in unity feedback
    print common[index] follows supply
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
  let index = index + 1
end
if valid eq 0
  quit 1
end

let index = 0
while index lt 3
  alter VCOMMON dc=common[index]
  alter VPROBE acmag=1
  alter IPROBE acmag=0
  ac dec 40 10 100meg
  let va = v(out)
  let ia = -i(VPROBE)
  set voltage_run = $curplot
  alter VPROBE acmag=0
  alter IPROBE acmag=1
  ac dec 40 10 100meg
  let vb = v(out)
  let ib = -i(VPROBE)
  let sum_a = -ib/vb
  let y_ab = -{$voltage_run}.ia - sum_a*{$voltage_run}.va
  let y_aa = sum_a - y_ab
  let sum_b = (ib + 1)/vb
  let y_bb = {$voltage_run}.ia - sum_b*{$voltage_run}.va
  let y_ba = sum_b - y_bb
  let loop = (y_ab + y_ba)/(y_aa + y_bb)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  unlet low_gain low_phase
  let low_gain = mag(loop[0])
  let low_phase = abs(loop_phase[0])
  if low_gain ge 100 and low_phase le 90
  else
    echo Error: opamp loop gain is not negative feedback at 10 Hz
    print common[index] low_gain low_phase
    quit 1
  end
  unlet unity phase_unity
  meas ac unity when loop_mag=1 fall=1
  meas ac phase_unity find loop_phase at=unity
  let gbw_mhz = unity/1e6
  let pm_deg = 180 + phase_unity
  if index eq 0
    set gbw_low = "$&gbw_mhz"
    set pm_low = "$&pm_deg"
  end
  if index eq 1
    set gbw_mid = "$&gbw_mhz"
    set pm_mid = "$&pm_deg"
  end
  if index eq 2
    set gbw_high = "$&gbw_mhz"
    set pm_high = "$&pm_deg"
  end
  let index = index + 1
end

echo gbw_mhz = $gbw_low
echo gbw_mhz = $gbw_mid
echo gbw_mhz = $gbw_high
echo pm_deg = $pm_low
echo pm_deg = $pm_mid
echo pm_deg = $pm_high
.endc
.end
