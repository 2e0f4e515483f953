Differential pair input offset
.param vdd=3.3
.param tail=10u
.param sense=1e5
.param cm_n={vdd/2} cm_p={vdd/2-0.3}
.csparam tail={tail}

* At the default reltol of 1e-3 a servoed gate has converged 0.8 mV off, so
* the currents are solved to 1 ppm.
.options reltol=1e-6

* SUPPLIES
VSUPPLY vdd 0 {vdd}

* A pfet pair at VDD/2 leaves its tail 0.13 V at sf_cold, so it sits 0.3 V lower.
VCOMMON_N common_n 0 {cm_n}
VCOMMON_P common_p 0 {cm_p}

* Drains sit where a diode-connected mirror load would hold them.
VLOAD_N load_n 0 {vdd-1}
VLOAD_P load_p 0 1

* Each servo compares the drops of the two 1 kOhm drain resistors and swings
* gate A through a tanh from 0 V to twice the common mode, never beyond the
* rails. Its gain of 1e8 V/A leaves 0.02% of the offset. It reaches the gate
* through a low-pass at 0.16 uHz, which holds GA still in the ac run, so that
* run gives gm per side. The nodesets spare ngspice the gmin stepping.

* NFET PAIR A
ITAIL_NFET_A nfet_a_s 0 {tail}
VDA_NFET_A load_n nfet_a_la 0
VDB_NFET_A load_n nfet_a_lb 0
RDA_NFET_A nfet_a_la nfet_a_da 1k
RDB_NFET_A nfet_a_lb nfet_a_db 1k
BSERVO_NFET_A nfet_a_servo 0 V = cm_n*(1 - tanh(sense*(v(nfet_a_db) - v(nfet_a_da))/cm_n))
RHOLD_NFET_A nfet_a_servo nfet_a_ga 1meg
CHOLD_NFET_A nfet_a_ga 0 1
VINPUT_NFET_A nfet_a_gb common_n dc 0 ac 1
XNFET_A nfet_a_da nfet_a_db nfet_a_ga nfet_a_gb nfet_a_s 0 diffpair_nfet_a
.nodeset v(nfet_a_da)={vdd-1} v(nfet_a_db)={vdd-1} v(nfet_a_ga)={cm_n} v(nfet_a_s)={cm_n-1.05}

* PFET PAIR B
ITAIL_PFET_B vdd pfet_b_s {tail}
RDA_PFET_B pfet_b_da pfet_b_la 1k
RDB_PFET_B pfet_b_db pfet_b_lb 1k
VDA_PFET_B pfet_b_la load_p 0
VDB_PFET_B pfet_b_lb load_p 0
BSERVO_PFET_B pfet_b_servo 0 V = cm_p*(1 + tanh(sense*(v(pfet_b_da) - v(pfet_b_db))/cm_p))
RHOLD_PFET_B pfet_b_servo pfet_b_ga 1meg
CHOLD_PFET_B pfet_b_ga 0 1
VINPUT_PFET_B pfet_b_gb common_p dc 0 ac 1
XPFET_B pfet_b_da pfet_b_db pfet_b_ga pfet_b_gb pfet_b_s vdd diffpair_pfet_b
.nodeset v(pfet_b_da)=1 v(pfet_b_db)=1 v(pfet_b_ga)={cm_p} v(pfet_b_s)={cm_p+1.3}

* NFET PAIR C
ITAIL_NFET_C nfet_c_s 0 {tail}
VDA_NFET_C load_n nfet_c_la 0
VDB_NFET_C load_n nfet_c_lb 0
RDA_NFET_C nfet_c_la nfet_c_da 1k
RDB_NFET_C nfet_c_lb nfet_c_db 1k
BSERVO_NFET_C nfet_c_servo 0 V = cm_n*(1 - tanh(sense*(v(nfet_c_db) - v(nfet_c_da))/cm_n))
RHOLD_NFET_C nfet_c_servo nfet_c_ga 1meg
CHOLD_NFET_C nfet_c_ga 0 1
VINPUT_NFET_C nfet_c_gb common_n dc 0 ac 1
XNFET_C nfet_c_da nfet_c_db nfet_c_ga nfet_c_gb nfet_c_s 0 diffpair_nfet_c
.nodeset v(nfet_c_da)={vdd-1} v(nfet_c_db)={vdd-1} v(nfet_c_ga)={cm_n} v(nfet_c_s)={cm_n-1.05}

* NFET PAIR ODD
ITAIL_NFET_ODD nfet_odd_s 0 {tail}
VDA_NFET_ODD load_n nfet_odd_la 0
VDB_NFET_ODD load_n nfet_odd_lb 0
RDA_NFET_ODD nfet_odd_la nfet_odd_da 1k
RDB_NFET_ODD nfet_odd_lb nfet_odd_db 1k
BSERVO_NFET_ODD nfet_odd_servo 0 V = cm_n*(1 - tanh(sense*(v(nfet_odd_db) - v(nfet_odd_da))/cm_n))
RHOLD_NFET_ODD nfet_odd_servo nfet_odd_ga 1meg
CHOLD_NFET_ODD nfet_odd_ga 0 1
VINPUT_NFET_ODD nfet_odd_gb common_n dc 0 ac 1
XNFET_ODD nfet_odd_da nfet_odd_db nfet_odd_ga nfet_odd_gb nfet_odd_s 0 diffpair_nfet_odd
.nodeset v(nfet_odd_da)={vdd-1} v(nfet_odd_db)={vdd-1} v(nfet_odd_ga)={cm_n} v(nfet_odd_s)={cm_n-1.05}

* PFET PAIR ODD
ITAIL_PFET_ODD vdd pfet_odd_s {tail}
RDA_PFET_ODD pfet_odd_da pfet_odd_la 1k
RDB_PFET_ODD pfet_odd_db pfet_odd_lb 1k
VDA_PFET_ODD pfet_odd_la load_p 0
VDB_PFET_ODD pfet_odd_lb load_p 0
BSERVO_PFET_ODD pfet_odd_servo 0 V = cm_p*(1 + tanh(sense*(v(pfet_odd_da) - v(pfet_odd_db))/cm_p))
RHOLD_PFET_ODD pfet_odd_servo pfet_odd_ga 1meg
CHOLD_PFET_ODD pfet_odd_ga 0 1
VINPUT_PFET_ODD pfet_odd_gb common_p dc 0 ac 1
XPFET_ODD pfet_odd_da pfet_odd_db pfet_odd_ga pfet_odd_gb pfet_odd_s vdd diffpair_pfet_odd
.nodeset v(pfet_odd_da)=1 v(pfet_odd_db)=1 v(pfet_odd_ga)={cm_p} v(pfet_odd_s)={cm_p+1.3}

* MEASUREMENT
* A value fails its check when it is missing or not a number. ngspice keeps a
* vector's old value when a new one cannot be read, so each check starts
* without the vectors of the one before. A run whose operating point fails a
* check quits with an error before it prints a figure.
.control
op
let valid = 1
unlet balance carried gate headroom
let balance = abs(i(VDA_NFET_A) - i(VDB_NFET_A))/tail
let carried = abs(i(VDA_NFET_A) + i(VDB_NFET_A))/tail
let gate = v(nfet_a_ga)/v(vdd)
let headroom = v(nfet_a_s)
if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2
else
  echo Error: diffpair_nfet_a has no valid operating point
  print balance carried gate headroom
  let valid = 0
end
unlet balance carried gate headroom
let balance = abs(i(VDA_PFET_B) - i(VDB_PFET_B))/tail
let carried = abs(i(VDA_PFET_B) + i(VDB_PFET_B))/tail
let gate = v(pfet_b_ga)/v(vdd)
let headroom = v(vdd) - v(pfet_b_s)
if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2
else
  echo Error: diffpair_pfet_b has no valid operating point
  print balance carried gate headroom
  let valid = 0
end
unlet balance carried gate headroom
let balance = abs(i(VDA_NFET_C) - i(VDB_NFET_C))/tail
let carried = abs(i(VDA_NFET_C) + i(VDB_NFET_C))/tail
let gate = v(nfet_c_ga)/v(vdd)
let headroom = v(nfet_c_s)
if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2
else
  echo Error: diffpair_nfet_c has no valid operating point
  print balance carried gate headroom
  let valid = 0
end
unlet balance carried gate headroom
let balance = abs(i(VDA_NFET_ODD) - i(VDB_NFET_ODD))/tail
let carried = abs(i(VDA_NFET_ODD) + i(VDB_NFET_ODD))/tail
let gate = v(nfet_odd_ga)/v(vdd)
let headroom = v(nfet_odd_s)
if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2
else
  echo Error: diffpair_nfet_odd has no valid operating point
  print balance carried gate headroom
  let valid = 0
end
unlet balance carried gate headroom
let balance = abs(i(VDA_PFET_ODD) - i(VDB_PFET_ODD))/tail
let carried = abs(i(VDA_PFET_ODD) + i(VDB_PFET_ODD))/tail
let gate = v(pfet_odd_ga)/v(vdd)
let headroom = v(vdd) - v(pfet_odd_s)
if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2
else
  echo Error: diffpair_pfet_odd has no valid operating point
  print balance carried gate headroom
  let valid = 0
end
if valid eq 0
  quit 1
end

let offset_nfet_a_mv = 1000*(v(nfet_a_ga) - v(nfet_a_gb))
let offset_pfet_b_mv = 1000*(v(pfet_b_ga) - v(pfet_b_gb))
let offset_nfet_c_mv = 1000*(v(nfet_c_ga) - v(nfet_c_gb))
let offset_nfet_odd_mv = 1000*(v(nfet_odd_ga) - v(nfet_odd_gb))
let offset_pfet_odd_mv = 1000*(v(pfet_odd_ga) - v(pfet_odd_gb))
print offset_nfet_a_mv
print offset_pfet_b_mv
print offset_nfet_c_mv
print offset_nfet_odd_mv
print offset_pfet_odd_mv
let offset_mv = offset_nfet_a_mv
print offset_mv
let offset_mv = offset_pfet_b_mv
print offset_mv
let offset_mv = offset_nfet_c_mv
print offset_mv
let offset_mv = offset_nfet_odd_mv
print offset_mv
let offset_mv = offset_pfet_odd_mv
print offset_mv

ac lin 1 1k 1k
let gm_nfet_a_us = 1e6*mag(i(VDB_NFET_A) - i(VDA_NFET_A))
let gm_pfet_b_us = 1e6*mag(i(VDB_PFET_B) - i(VDA_PFET_B))
let gm_nfet_c_us = 1e6*mag(i(VDB_NFET_C) - i(VDA_NFET_C))
let gm_nfet_odd_us = 1e6*mag(i(VDB_NFET_ODD) - i(VDA_NFET_ODD))
let gm_pfet_odd_us = 1e6*mag(i(VDB_PFET_ODD) - i(VDA_PFET_ODD))
print gm_nfet_a_us
print gm_pfet_b_us
print gm_nfet_c_us
print gm_nfet_odd_us
print gm_pfet_odd_us
.endc
.end
