Trim reference start-up: output current after supply ramps of 1 us and 10 ms and a dip to 1 V
.param vdd=3.3
* Phase 1 holds each copy at its final supply in the designed state and reads
* it as the copy's own operating point; phase 2 starts it from 0 V.
.param on=1

* SUPPLIES
* Each run has its own copy of the cell. In phase 2 fast ramps from 0 V to
* the supply in 1 us and slow in 10 ms; dip ramps to 2.97 V in 1 us, and at
* 5 ms its supply falls to 1 V for 10 us and comes back in 1 us.
VFAST fast 0 PWL(0 {on*vdd} 1u {vdd})
VSLOW slow 0 PWL(0 {on*vdd} 10m {vdd})
VDIP dip 0 PWL(0 {on*2.97} 1u 2.97 5m 2.97 5.001m 1 5.011m 1 5.012m 2.97)

* LOADS
* 252 kOhm returned to half of each copy's own supply. The loads are ideal,
* because with four res_xhigh_po units on the output an op once settled with
* the load at -169 V, where the model's body term saturates the current.
EFAST fast_return 0 fast 0 0.5
VOUT_FAST fast_out fast_load 0
RFAST fast_load fast_return 252k
ESLOW slow_return 0 slow 0 0.5
VOUT_SLOW slow_out slow_load 0
RSLOW slow_load slow_return 252k
EDIP dip_return 0 dip 0 0.5
VOUT_DIP dip_out dip_load 0
RDIP dip_load dip_return 252k

XFAST fast 0 fast_out trimref
XSLOW slow 0 slow_out trimref
XDIP dip 0 dip_out trimref

* OPERATING POINT OF EACH COPY
* An op at the final supplies finds, besides the designed state, states that
* no circuit can hold (see the dc deck), and gmin stepping printed error
* lines in about one mismatch sample of 40. In phase 1 the .ic values hold
* each copy's PTAT resistor node, PTAT mirror gate, CTAT gate, CTAT loop node
* and start-up node near the designed state while the t = 0 point is solved;
* the transient releases them, and the copy settles there without a start-up.
* Without the PTAT resistor node, that t = 0 point printed a unit's overflow
* in 2 of 40 samples at ss_hot. A copy's values after 1 ms are its operating
* point. Each copy has its own mismatch, which a run keeps across
* alterparam and reset, so phase 2 compares each copy with itself. In phase
* 2 the same lines hold those nodes at 0 V with the supplies at 0 V.
.ic v(xfast.rp)={on*(vdd - 0.09)} v(xfast.nb)={on*0.85} v(xfast.cg)={on*0.6} v(xfast.st)={on*0.01} v(xfast.cd)={on*1.6}
.ic v(xslow.rp)={on*(vdd - 0.09)} v(xslow.nb)={on*0.85} v(xslow.cg)={on*0.6} v(xslow.st)={on*0.01} v(xslow.cd)={on*1.6}
.ic v(xdip.rp)={on*(2.97 - 0.09)} v(xdip.nb)={on*0.85} v(xdip.cg)={on*0.6} v(xdip.st)={on*0.01} v(xdip.cd)={on*1.6}

* With steps of up to 20 us the 10 ms ramp's copy at ff_cold and -40 C took
* one step of 1.25 us, as its loop came on at 1.41 V, into a state with the
* PTAT resistor's node at -1 kV; the transients take steps of 5 us at most.
* At reltol=1e-4 the dip copy at ff_cold and 27 C stepped from 12 mV to 38 V
* on the CTAT gate in 0.12 us as its CTAT loop came on after the 1 us ramp,
* and stayed at 135 kV; reltol=1e-5 follows it.
.options reltol=1e-5 method=gear

* MEASUREMENT
* A copy that fails to start gives a settled error near -100%, which is a
* figure, not a void run. Only a copy outside its designed state in phase 1,
* or a transient that stops short of its end, voids the run.
.control
let valid = 1

* PHASE 1
tran 1u 1m 0 5u
unlet fast_dc slow_dc dip_dc fast_early slow_early dip_early
meas tran fast_dc find i(VOUT_FAST) at=1m
meas tran slow_dc find i(VOUT_SLOW) at=1m
meas tran dip_dc find i(VOUT_DIP) at=1m
meas tran fast_early find i(VOUT_FAST) at=0.5m
meas tran slow_early find i(VOUT_SLOW) at=0.5m
meas tran dip_early find i(VOUT_DIP) at=0.5m
* Each copy must be in the designed state: its output between 0.1 and 2 uA
* and settled since 0.5 ms, its inner nodes between the rails, 20 to 300 mV on
* the PTAT resistor, and the start-up node released.
unlet last rail
let last = length(time) - 1
let rail = v(fast)[last]
if fast_dc ge 0.1e-6 and fast_dc le 2e-6 and abs(fast_dc/fast_early - 1) le 1e-4 and rail - v(xfast.rp)[last] ge 0.02 and rail - v(xfast.rp)[last] le 0.3 and v(xfast.st)[last] ge 0 and v(xfast.st)[last] le 0.2 and v(xfast.nb)[last] ge 0 and v(xfast.nb)[last] le rail and v(xfast.pg)[last] ge 0 and v(xfast.pg)[last] le rail and v(xfast.pcas)[last] ge 0 and v(xfast.pcas)[last] le rail and v(xfast.ncas)[last] ge 0 and v(xfast.ncas)[last] le rail and v(xfast.cg)[last] ge 0 and v(xfast.cg)[last] le rail and v(xfast.cd)[last] ge 0 and v(xfast.cd)[last] le rail and v(xfast.cm)[last] ge 0 and v(xfast.cm)[last] le rail and v(xfast.p2m)[last] ge 0 and v(xfast.p2m)[last] le rail and v(xfast.p1m)[last] ge 0 and v(xfast.p1m)[last] le rail and v(xfast.pcm)[last] ge 0 and v(xfast.pcm)[last] le rail
else
  echo Error: trimref fast copy is not in its designed state in phase 1
  print fast_dc fast_early
  let valid = 0
end
let rail = v(slow)[last]
if slow_dc ge 0.1e-6 and slow_dc le 2e-6 and abs(slow_dc/slow_early - 1) le 1e-4 and rail - v(xslow.rp)[last] ge 0.02 and rail - v(xslow.rp)[last] le 0.3 and v(xslow.st)[last] ge 0 and v(xslow.st)[last] le 0.2 and v(xslow.nb)[last] ge 0 and v(xslow.nb)[last] le rail and v(xslow.pg)[last] ge 0 and v(xslow.pg)[last] le rail and v(xslow.pcas)[last] ge 0 and v(xslow.pcas)[last] le rail and v(xslow.ncas)[last] ge 0 and v(xslow.ncas)[last] le rail and v(xslow.cg)[last] ge 0 and v(xslow.cg)[last] le rail and v(xslow.cd)[last] ge 0 and v(xslow.cd)[last] le rail and v(xslow.cm)[last] ge 0 and v(xslow.cm)[last] le rail and v(xslow.p2m)[last] ge 0 and v(xslow.p2m)[last] le rail and v(xslow.p1m)[last] ge 0 and v(xslow.p1m)[last] le rail and v(xslow.pcm)[last] ge 0 and v(xslow.pcm)[last] le rail
else
  echo Error: trimref slow copy is not in its designed state in phase 1
  print slow_dc slow_early
  let valid = 0
end
let rail = v(dip)[last]
if dip_dc ge 0.1e-6 and dip_dc le 2e-6 and abs(dip_dc/dip_early - 1) le 1e-4 and rail - v(xdip.rp)[last] ge 0.02 and rail - v(xdip.rp)[last] le 0.3 and v(xdip.st)[last] ge 0 and v(xdip.st)[last] le 0.2 and v(xdip.nb)[last] ge 0 and v(xdip.nb)[last] le rail and v(xdip.pg)[last] ge 0 and v(xdip.pg)[last] le rail and v(xdip.pcas)[last] ge 0 and v(xdip.pcas)[last] le rail and v(xdip.ncas)[last] ge 0 and v(xdip.ncas)[last] le rail and v(xdip.cg)[last] ge 0 and v(xdip.cg)[last] le rail and v(xdip.cd)[last] ge 0 and v(xdip.cd)[last] le rail and v(xdip.cm)[last] ge 0 and v(xdip.cm)[last] le rail and v(xdip.p2m)[last] ge 0 and v(xdip.p2m)[last] le rail and v(xdip.p1m)[last] ge 0 and v(xdip.p1m)[last] le rail and v(xdip.pcm)[last] ge 0 and v(xdip.pcm)[last] le rail
else
  echo Error: trimref dip copy is not in its designed state in phase 1
  print dip_dc dip_early
  let valid = 0
end
if valid eq 0
  quit 1
end
unlet fast_pg_dc fast_nb_dc fast_cg_dc fast_cm_dc fast_st_dc slow_pg_dc slow_nb_dc slow_cg_dc slow_cm_dc slow_st_dc dip_pg_dc dip_nb_dc dip_cg_dc dip_cm_dc dip_st_dc
let fast_pg_dc = v(xfast.pg)[last]
let fast_nb_dc = v(xfast.nb)[last]
let fast_cg_dc = v(xfast.cg)[last]
let fast_cm_dc = v(xfast.cm)[last]
let fast_st_dc = v(xfast.st)[last]
let slow_pg_dc = v(xslow.pg)[last]
let slow_nb_dc = v(xslow.nb)[last]
let slow_cg_dc = v(xslow.cg)[last]
let slow_cm_dc = v(xslow.cm)[last]
let slow_st_dc = v(xslow.st)[last]
let dip_pg_dc = v(xdip.pg)[last]
let dip_nb_dc = v(xdip.nb)[last]
let dip_cg_dc = v(xdip.cg)[last]
let dip_cm_dc = v(xdip.cm)[last]
let dip_st_dc = v(xdip.st)[last]
set point_dc = $curplot

* PHASE 2
alterparam on=0
reset
tran 1u 12m 0 5u
unlet fast_end slow_end dip_end fast_peak dip_peak
meas tran fast_end find i(VOUT_FAST) at=12m
meas tran slow_end find i(VOUT_SLOW) at=12m
meas tran dip_end find i(VOUT_DIP) at=12m
meas tran fast_peak max i(VOUT_FAST) from=1u to=12m
meas tran dip_peak max i(VOUT_DIP) from=5.012m to=12m
if fast_end gt -1 and slow_end gt -1 and dip_end gt -1 and fast_peak gt -1 and dip_peak gt -1
else
  echo Error: trimref start-up transient did not reach 12 ms
  quit 1
end

* SETTLED ERROR
let fast_error = 100*(fast_end/{$point_dc}.fast_dc - 1)
let slow_error = 100*(slow_end/{$point_dc}.slow_dc - 1)
let dip_error = 100*(dip_end/{$point_dc}.dip_dc - 1)

* STATE
* The output alone can come close to its value with the loop in another
* state, for example with the start-up held on. Each copy's PTAT gate, mirror
* gate, CTAT gate, CTAT mirror and start-up node at 12 ms are compared with
* phase 1, and the largest difference is printed as the copy's state error.
unlet fast_pg_end fast_nb_end fast_cg_end fast_cm_end fast_st_end slow_pg_end slow_nb_end slow_cg_end slow_cm_end slow_st_end dip_pg_end dip_nb_end dip_cg_end dip_cm_end dip_st_end
meas tran fast_pg_end find v(xfast.pg) at=12m
meas tran fast_nb_end find v(xfast.nb) at=12m
meas tran fast_cg_end find v(xfast.cg) at=12m
meas tran fast_cm_end find v(xfast.cm) at=12m
meas tran fast_st_end find v(xfast.st) at=12m
meas tran slow_pg_end find v(xslow.pg) at=12m
meas tran slow_nb_end find v(xslow.nb) at=12m
meas tran slow_cg_end find v(xslow.cg) at=12m
meas tran slow_cm_end find v(xslow.cm) at=12m
meas tran slow_st_end find v(xslow.st) at=12m
meas tran dip_pg_end find v(xdip.pg) at=12m
meas tran dip_nb_end find v(xdip.nb) at=12m
meas tran dip_cg_end find v(xdip.cg) at=12m
meas tran dip_cm_end find v(xdip.cm) at=12m
meas tran dip_st_end find v(xdip.st) at=12m
let fast_state = 1000*max(max(max(max(abs(fast_pg_end - {$point_dc}.fast_pg_dc), abs(fast_nb_end - {$point_dc}.fast_nb_dc)), abs(fast_cg_end - {$point_dc}.fast_cg_dc)), abs(fast_cm_end - {$point_dc}.fast_cm_dc)), abs(fast_st_end - {$point_dc}.fast_st_dc))
let slow_state = 1000*max(max(max(max(abs(slow_pg_end - {$point_dc}.slow_pg_dc), abs(slow_nb_end - {$point_dc}.slow_nb_dc)), abs(slow_cg_end - {$point_dc}.slow_cg_dc)), abs(slow_cm_end - {$point_dc}.slow_cm_dc)), abs(slow_st_end - {$point_dc}.slow_st_dc))
let dip_state = 1000*max(max(max(max(abs(dip_pg_end - {$point_dc}.dip_pg_dc), abs(dip_nb_end - {$point_dc}.dip_nb_dc)), abs(dip_cg_end - {$point_dc}.dip_cg_dc)), abs(dip_cm_end - {$point_dc}.dip_cm_dc)), abs(dip_st_end - {$point_dc}.dip_st_dc))

* RINGING
* The largest excursion of the output above its final value after the 1 us
* ramp. The same after the dipped supply has come back is printed apart as
* dip_overshoot_pct: it holds the supply's 2 V/us edge coupling into the
* output as well as the loops' response.
let ringing_pct = 100*(fast_peak - fast_end)/fast_end
let dip_overshoot_pct = 100*(dip_peak - dip_end)/dip_end

let settled_error_pct = fast_error
print settled_error_pct
let settled_error_pct = slow_error
print settled_error_pct
let settled_error_pct = dip_error
print settled_error_pct
* The same for each copy's PTAT gate, mirror gate, CTAT gate and CTAT mirror,
* which lie 0.4 V or more above VSS, so that a loop left in another state
* fails the row even with its output near its value.
let settled_error_pct = 100*(fast_pg_end/{$point_dc}.fast_pg_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(fast_nb_end/{$point_dc}.fast_nb_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(fast_cg_end/{$point_dc}.fast_cg_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(fast_cm_end/{$point_dc}.fast_cm_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(slow_pg_end/{$point_dc}.slow_pg_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(slow_nb_end/{$point_dc}.slow_nb_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(slow_cg_end/{$point_dc}.slow_cg_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(slow_cm_end/{$point_dc}.slow_cm_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(dip_pg_end/{$point_dc}.dip_pg_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(dip_nb_end/{$point_dc}.dip_nb_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(dip_cg_end/{$point_dc}.dip_cg_dc - 1)
print settled_error_pct
let settled_error_pct = 100*(dip_cm_end/{$point_dc}.dip_cm_dc - 1)
print settled_error_pct
let state_error_mv = fast_state
print state_error_mv
let state_error_mv = slow_state
print state_error_mv
let state_error_mv = dip_state
print state_error_mv
print ringing_pct
print dip_overshoot_pct
.endc
.end
