Master bias start-up: supply ramps of 1 us and 10 ms and a dip to 1 V
.param vdd=3.3
.param vdip=2.97
.csparam vdip={vdip}

* SUPPLY
* The transients replace the constant value by a ramp or a dip with alter.
VSUPPLY vdd 0 {vdd}

* LOADS
* Each output feeds an NMOS diode of the op-amp's MB1 size through a 0 V
* sense source.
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

XDUT vdd 0 ia1 ia2 ia3 iwin iidd bias

* Without a start near the running point, Newton's method reaches it only
* through gmin stepping, on which the resistor model's body term overflows.
.nodeset v(xdut.ng)=0.75 v(xdut.nc)=1.05 v(xdut.pg)={vdd - 1.25} v(xdut.pc)={vdd - 1.65} v(xdut.nr)=0.07
+ v(xdut.n1)=0.25 v(xdut.n2)=0.25 v(xdut.start)=0 v(xdut.p1)={vdd - 0.35} v(xdut.p2)={vdd - 0.35}

.options reltol=1e-6

* MEASUREMENT
* The operating points at VDD and at 2.97 V are the references. Each must have
* every pin from 0.3 to 1.6 V, a supply current of 1 to 50 uA, the start-up
* node released, 30 to 300 mV on the source resistor and its inner nodes
* between the rails, because ngspice also finds states of such cells that no
* circuit can hold (doc/bias.md, the trim reference's Operating point). A transient
* that stops early voids the run, but a cell that does not start only prints a
* large settled error. A maximum step of 20 us on the slow ramp let one run
* at tt and -40 C settle with PG 0.9 V above VDD, which no operating point
* has, so the step is held to 2 us. The error and overshoot are those of the output that
* is worst at the end.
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
let supply = -i(VSUPPLY)
if pin_low ge 0.3 and pin_high le 1.6 and supply ge 1e-6 and supply le 50e-6 and v(xdut.start) ge 0 and v(xdut.start) le 0.2 and v(xdut.nr) ge 0.03 and v(xdut.nr) le 0.3 and v(xdut.ng) ge 0 and v(xdut.ng) le v(vdd) and v(xdut.nc) ge 0 and v(xdut.nc) le v(vdd) and v(xdut.pg) ge 0 and v(xdut.pg) le v(vdd) and v(xdut.pc) ge 0 and v(xdut.pc) le v(vdd)
else
  echo Error: bias has no valid operating point at VDD
  print pin_low pin_high supply
  let valid = 0
end
if valid eq 0
  quit 1
end
let reference = vector(5)
let reference[0] = i(VO1)
let reference[1] = i(VO2)
let reference[2] = i(VO3)
let reference[3] = i(VO4)
let reference[4] = i(VO5)
let supply_top = v(vdd)
set point = $curplot

alter VSUPPLY dc = vdip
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
let supply = -i(VSUPPLY)
if pin_low ge 0.3 and pin_high le 1.6 and supply ge 1e-6 and supply le 50e-6 and v(xdut.start) ge 0 and v(xdut.start) le 0.2 and v(xdut.nr) ge 0.03 and v(xdut.nr) le 0.3 and v(xdut.ng) ge 0 and v(xdut.ng) le v(vdd) and v(xdut.nc) ge 0 and v(xdut.nc) le v(vdd) and v(xdut.pg) ge 0 and v(xdut.pg) le v(vdd) and v(xdut.pc) ge 0 and v(xdut.pc) le v(vdd)
else
  echo Error: bias has no valid operating point at 2.97 V
  print pin_low pin_high supply
  let valid = 0
end
if valid eq 0
  quit 1
end
let reference = vector(5)
let reference[0] = i(VO1)
let reference[1] = i(VO2)
let reference[2] = i(VO3)
let reference[3] = i(VO4)
let reference[4] = i(VO5)
set point_dip = $curplot

* FAST RAMP
let top = {$point}.supply_top
let ramp = vector(4)
let ramp[1] = 0
let ramp[2] = 1e-6
let ramp[3] = top
alter @VSUPPLY[pwl] = ramp
tran 20n 300u 0 200n
unlet finished
let finished = time[length(time) - 1]
if finished ge 300u - 1n
else
  echo Error: bias transient after the fast ramp stopped early
  let valid = 0
end
if valid eq 0
  quit 1
end
let outputs = vector(5)
let outputs[0] = i(VO1)[length(time) - 1]
let outputs[1] = i(VO2)[length(time) - 1]
let outputs[2] = i(VO3)[length(time) - 1]
let outputs[3] = i(VO4)[length(time) - 1]
let outputs[4] = i(VO5)[length(time) - 1]
let errors = 100*(outputs/{$point}.reference - 1)
let worst = vecmax(abs(errors))
let fast_error = errors[0]
let index = 0
repeat 5
  if abs(errors[index]) eq worst
    let fast_error = errors[index]
  end
  let index = index + 1
end
* The ramp itself drives the well and junction capacitance of the outputs,
* so the overshoot is taken from its end on.
meas tran peak1 max i(VO1) from=1u to=300u
meas tran peak2 max i(VO2) from=1u to=300u
meas tran peak3 max i(VO3) from=1u to=300u
meas tran peak4 max i(VO4) from=1u to=300u
meas tran peak5 max i(VO5) from=1u to=300u
let peaks = vector(5)
let peaks[0] = peak1
let peaks[1] = peak2
let peaks[2] = peak3
let peaks[3] = peak4
let peaks[4] = peak5
let overshoot = vecmax(100*(peaks/outputs - 1))
set fast = $curplot

* SLOW RAMP
let ramp = vector(4)
let ramp[1] = 0
let ramp[2] = 10e-3
let ramp[3] = {$point}.supply_top
alter @VSUPPLY[pwl] = ramp
tran 10u 10.3m 0 2u
unlet finished
let finished = time[length(time) - 1]
if finished ge 10.3m - 1n
else
  echo Error: bias transient after the slow ramp stopped early
  let valid = 0
end
if valid eq 0
  quit 1
end
let outputs = vector(5)
let outputs[0] = i(VO1)[length(time) - 1]
let outputs[1] = i(VO2)[length(time) - 1]
let outputs[2] = i(VO3)[length(time) - 1]
let outputs[3] = i(VO4)[length(time) - 1]
let outputs[4] = i(VO5)[length(time) - 1]
let errors = 100*(outputs/{$point}.reference - 1)
let worst = vecmax(abs(errors))
let slow_error = errors[0]
let index = 0
repeat 5
  if abs(errors[index]) eq worst
    let slow_error = errors[index]
  end
  let index = index + 1
end
set slow = $curplot

* DIP
let dip = vector(12)
let dip[1] = vdip
let dip[2] = 10e-6
let dip[3] = vdip
let dip[4] = 11e-6
let dip[5] = 1
let dip[6] = 21e-6
let dip[7] = 1
let dip[8] = 22e-6
let dip[9] = vdip
let dip[10] = 1
let dip[11] = vdip
alter @VSUPPLY[pwl] = dip
tran 20n 322u 0 200n
unlet finished
let finished = time[length(time) - 1]
if finished ge 322u - 1n
else
  echo Error: bias transient after the dip stopped early
  let valid = 0
end
if valid eq 0
  quit 1
end
let outputs = vector(5)
let outputs[0] = i(VO1)[length(time) - 1]
let outputs[1] = i(VO2)[length(time) - 1]
let outputs[2] = i(VO3)[length(time) - 1]
let outputs[3] = i(VO4)[length(time) - 1]
let outputs[4] = i(VO5)[length(time) - 1]
let errors = 100*(outputs/{$point_dip}.reference - 1)
let worst = vecmax(abs(errors))
let dip_error = errors[0]
let index = 0
repeat 5
  if abs(errors[index]) eq worst
    let dip_error = errors[index]
  end
  let index = index + 1
end

let settled_error_pct = {$fast}.fast_error
print settled_error_pct
let settled_error_pct = {$slow}.slow_error
print settled_error_pct
let settled_error_pct = dip_error
print settled_error_pct
let overshoot_pct = {$fast}.overshoot
print overshoot_pct
.endc
.end
