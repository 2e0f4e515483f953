Trim reference DC figures: I x R into an Rf-type resistor, its error and spread over supply, supply current, output copy error
.param vdd=3.3
.param ixr_design=168.09
.csparam ixr_design={ixr_design}

* SUPPLIES
* The supply holds the corner's value for 1 ms, then steps to 3.63, 3.3 and
* 2.97 V, and at 2.97 V the return rises by 0.1 V. Each point is read after
* 1.2 ms at its supply; the supply's slope of 0.8 V/ms has then been gone for
* over ten time constants of the loops.
VSUPPLY vdd 0 PWL(0 {vdd} 1m {vdd} 1.8m 3.63 3m 3.63 3.8m 3.3 5m 3.3 5.8m 2.97 7m 2.97)
VSENSE vdd vdd_dut 0

* LOAD
* The output is held at VDD/2 + ixr_design, where the DAC's units meet the Rf
* junctions, and four Rf-type units between the same two voltages give the
* resistance. I x R is the output current times that resistance. A kit unit
* on the high-impedance output node itself sent Newton's first iterations to
* 1e150 V, where the unit's voltage term overflows and prints an error line.
* The return follows the supply as it steps.
ERETURN middle 0 vdd 0 0.5
VSHIFT return middle PWL(0 0 7m 0 7.8m 0.1 9m 0.1)
VHOLD iout return {ixr_design*1e-3}
VLOAD top return {ixr_design*1e-3}
XLOAD_0 top load_1 0 sky130_fd_pr__res_xhigh_po_0p69 L=20.005
XLOAD_1 load_1 load_2 0 sky130_fd_pr__res_xhigh_po_0p69 L=20.005
XLOAD_2 load_2 load_3 0 sky130_fd_pr__res_xhigh_po_0p69 L=20.005
XLOAD_3 load_3 return 0 sky130_fd_pr__res_xhigh_po_0p69 L=20.005

XDUT vdd_dut 0 iout trimref

* OPERATING POINT
* Besides the designed state, the solver finds states that no circuit can
* hold: the PTAT resistor's node near -1 kV, where the kit's resistor turns
* negative above about 140 V a unit, or the CTAT gate at -0.6 V with 14 uA
* out. Newton's op reached one of them from nodesets near the designed state
* at ff_cold, and gmin stepping left its error lines in 1 to 6 of 40
* mismatch samples at every corner. The .ic values hold the PTAT resistor's
* node, the PTAT mirror's gate, the CTAT gate and the start-up node near the
* designed state while the t = 0 point is solved, and the transient releases
* them, so the cell settles into the designed state without a start-up. Its
* values at 1 ms are the corner's operating point. With six more inner nodes
* held, the first time step left the designed state in one sample of 40 at
* fs_hot. The CTAT loop's high-impedance node is held as well. Since the CTAT
* diode has a cascode, the t = 0 point with that node at a rail (the CTAT
* gate held below its value) sent the first time step to the CTAT gate at
* -0.6 V or 152 kV in 3 of 200 mismatch samples.
.ic v(xdut.rp)={vdd - 0.09} v(xdut.nb)=0.85 v(xdut.cg)=0.6 v(xdut.st)=0.01 v(xdut.cd)=1.6
.options reltol=1e-6 method=gear

* MEASUREMENT
* Each check passes only through its if branch, so a missing or NaN value
* fails.
.control
let valid = 1
* The diode currents are read from the devices of the schematic (signoff sim
* --schematic); an extracted netlist renames them.
save all @m.xdut.xmp1_0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp1_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp1_3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpc_0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpc_1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10u 9m 0 20u
unlet supply output drop settle_drop settle_supply rail rp_drop st nb pg pcas ncas cg cd cm p2m
unlet drop_high drop_mid drop_low output_low output_moved moved p1m pcm
unlet diodes diodes_high diodes_low output_high copy_error_pct
let output_wave = i(VHOLD)
let ixr_wave = output_wave*ixr_design*1e-3/(-i(VLOAD))
let supply_wave = i(VSENSE)
let rp_wave = v(vdd_dut) - v(xdut.rp)
let diode_wave = @m.xdut.xmp1_0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp1_2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp1_3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmpc_0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmpc_1.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran supply find supply_wave at=1m
meas tran output find output_wave at=1m
meas tran drop find ixr_wave at=1m
meas tran settle_drop find ixr_wave at=0.5m
meas tran settle_supply find supply_wave at=0.5m
meas tran rail find v(vdd_dut) at=1m
meas tran rp_drop find rp_wave at=1m
meas tran st find v(xdut.st) at=1m
meas tran nb find v(xdut.nb) at=1m
meas tran pg find v(xdut.pg) at=1m
meas tran pcas find v(xdut.pcas) at=1m
meas tran ncas find v(xdut.ncas) at=1m
meas tran cg find v(xdut.cg) at=1m
meas tran cd find v(xdut.cd) at=1m
meas tran cm find v(xdut.cm) at=1m
meas tran p2m find v(xdut.p2m) at=1m
meas tran p1m find v(xdut.p1m) at=1m
meas tran pcm find v(xdut.pcm) at=1m
meas tran drop_high find ixr_wave at=3m
meas tran drop_mid find ixr_wave at=5m
meas tran drop_low find ixr_wave at=7m
meas tran output_low find output_wave at=7m
meas tran output_moved find output_wave at=9m
meas tran diodes find diode_wave at=1m
meas tran diodes_high find diode_wave at=3m
meas tran diodes_low find diode_wave at=7m
meas tran output_high find output_wave at=3m

if supply ge 0.5e-6 and supply le 20e-6 and output ge 0.1e-6 and output le 2e-6 and drop ge 0.5e-3*ixr_design and drop le 2e-3*ixr_design
else
  echo Error: trimref has no valid operating point at the corner supply
  print supply output drop
  let valid = 0
end
* A state with the output near its value can still be a false one, so inner
* nodes must lie between the rails, the PTAT resistor must drop 20 to 300 mV,
* and the start-up node must be released.
if rp_drop ge 0.02 and rp_drop le 0.3 and st ge 0 and st le 0.2 and nb ge 0 and nb le rail and pg ge 0 and pg le rail and pcas ge 0 and pcas le rail and ncas ge 0 and ncas le rail and cg ge 0 and cg le rail and cd ge 0 and cd le rail and cm ge 0 and cm le rail and p2m ge 0 and p2m le rail and p1m ge 0 and p1m le rail and pcm ge 0 and pcm le rail
else
  echo Error: trimref inner nodes are outside the rails or its start-up is held on
  print rp_drop st nb pg pcas ncas cg cd cm p2m p1m pcm
  let valid = 0
end
if abs(drop/settle_drop - 1) le 1e-4 and abs(supply/settle_supply - 1) le 1e-3
else
  echo Error: trimref has not settled between 0.5 and 1 ms at the corner supply
  print drop settle_drop supply settle_supply
  let valid = 0
end

* SUPPLY SPREAD AND OUTPUT COMPLIANCE
let moved = output_moved/output_low - 1
if drop_high ge 0.5e-3*ixr_design and drop_high le 2e-3*ixr_design and drop_mid ge 0.5e-3*ixr_design and drop_mid le 2e-3*ixr_design and drop_low ge 0.5e-3*ixr_design and drop_low le 2e-3*ixr_design
else
  echo Error: trimref has no valid operating point at 3.63, 3.3 or 2.97 V
  print drop_high drop_mid drop_low
  let valid = 0
end
if abs(moved) le 0.01
else
  echo Error: trimref output is out of saturation at 2.97 V with its return 0.1 V higher
  print moved
  let valid = 0
end

* OUTPUT COPIES
* IOUT against the sum of the currents of the diodes MP1 and MPC that MPOP and
* MPOC copy 1:1, at the corner's supply, at 3.63 V and at 2.97 V.
if diodes ge 0.1e-6 and diodes le 2e-6 and diodes_high ge 0.1e-6 and diodes_high le 2e-6 and diodes_low ge 0.1e-6 and diodes_low le 2e-6 and output_high ge 0.1e-6 and output_high le 2e-6
else
  echo Error: trimref diode currents are missing or outside 0.1 to 2 uA
  print diodes diodes_high diodes_low output_high
  let valid = 0
end
if valid eq 0
  quit 1
end
let ixr_low = 1000*drop_low
let ixr_mid = 1000*drop_mid
let ixr_high = 1000*drop_high
let ixr_greatest = max(ixr_mid, max(ixr_low, ixr_high))
let ixr_least = min(ixr_mid, min(ixr_low, ixr_high))
let ixr_supply_spread_pct = 100*(ixr_greatest - ixr_least)/ixr_mid
let ixr_mv = 1000*drop
let idd_ua = 1e6*supply
let ixr_error_pct = 100*(ixr_mv/ixr_design - 1)
print ixr_mv
print ixr_error_pct
print ixr_supply_spread_pct
print idd_ua
let copy_error_pct = 100*(output/diodes - 1)
print copy_error_pct
let copy_error_pct = 100*(output_high/diodes_high - 1)
print copy_error_pct
let copy_error_pct = 100*(output_low/diodes_low - 1)
print copy_error_pct
.endc
.end
