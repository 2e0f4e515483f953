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

* A pmos pair sits 0.3 V below VDD/2 as on SKY130, which leaves its tail 0.67 V
* at sf_cold.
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

* NMOS PAIR A
ITAIL_NMOS_A nmos_a_s 0 {tail}
VDA_NMOS_A load_n nmos_a_la 0
VDB_NMOS_A load_n nmos_a_lb 0
RDA_NMOS_A nmos_a_la nmos_a_da 1k
RDB_NMOS_A nmos_a_lb nmos_a_db 1k
BSERVO_NMOS_A nmos_a_servo 0 V = cm_n*(1 - tanh(sense*(v(nmos_a_db) - v(nmos_a_da))/cm_n))
RHOLD_NMOS_A nmos_a_servo nmos_a_ga 1meg
CHOLD_NMOS_A nmos_a_ga 0 1
VINPUT_NMOS_A nmos_a_gb common_n dc 0 ac 1
XNMOS_A nmos_a_da nmos_a_db nmos_a_ga nmos_a_gb nmos_a_s 0 diffpair_nmos_a
.nodeset v(nmos_a_da)={vdd-1} v(nmos_a_db)={vdd-1} v(nmos_a_ga)={cm_n} v(nmos_a_s)={cm_n-0.9}

* PMOS PAIR B
ITAIL_PMOS_B vdd pmos_b_s {tail}
RDA_PMOS_B pmos_b_da pmos_b_la 1k
RDB_PMOS_B pmos_b_db pmos_b_lb 1k
VDA_PMOS_B pmos_b_la load_p 0
VDB_PMOS_B pmos_b_lb load_p 0
BSERVO_PMOS_B pmos_b_servo 0 V = cm_p*(1 + tanh(sense*(v(pmos_b_da) - v(pmos_b_db))/cm_p))
RHOLD_PMOS_B pmos_b_servo pmos_b_ga 1meg
CHOLD_PMOS_B pmos_b_ga 0 1
VINPUT_PMOS_B pmos_b_gb common_p dc 0 ac 1
XPMOS_B pmos_b_da pmos_b_db pmos_b_ga pmos_b_gb pmos_b_s vdd diffpair_pmos_b
.nodeset v(pmos_b_da)=1 v(pmos_b_db)=1 v(pmos_b_ga)={cm_p} v(pmos_b_s)={cm_p+1.15}

* NMOS PAIR ODD
ITAIL_NMOS_ODD nmos_odd_s 0 {tail}
VDA_NMOS_ODD load_n nmos_odd_la 0
VDB_NMOS_ODD load_n nmos_odd_lb 0
RDA_NMOS_ODD nmos_odd_la nmos_odd_da 1k
RDB_NMOS_ODD nmos_odd_lb nmos_odd_db 1k
BSERVO_NMOS_ODD nmos_odd_servo 0 V = cm_n*(1 - tanh(sense*(v(nmos_odd_db) - v(nmos_odd_da))/cm_n))
RHOLD_NMOS_ODD nmos_odd_servo nmos_odd_ga 1meg
CHOLD_NMOS_ODD nmos_odd_ga 0 1
VINPUT_NMOS_ODD nmos_odd_gb common_n dc 0 ac 1
XNMOS_ODD nmos_odd_da nmos_odd_db nmos_odd_ga nmos_odd_gb nmos_odd_s 0 diffpair_nmos_odd
.nodeset v(nmos_odd_da)={vdd-1} v(nmos_odd_db)={vdd-1} v(nmos_odd_ga)={cm_n} v(nmos_odd_s)={cm_n-0.9}

* MEASUREMENT
* A value fails its check when it is missing or not a number. ngspice keeps a
* vector's old value when a new one cannot be read, so each check starts
* without the vectors of the one before. A run whose operating point fails a
* check quits with an error before it prints a figure.
.control
op
let valid = 1
unlet balance carried gate headroom
let balance = abs(i(VDA_NMOS_A) - i(VDB_NMOS_A))/tail
let carried = abs(i(VDA_NMOS_A) + i(VDB_NMOS_A))/tail
let gate = v(nmos_a_ga)/v(vdd)
let headroom = v(nmos_a_s)
if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2
else
  echo Error: diffpair_nmos_a has no valid operating point
  print balance carried gate headroom
  let valid = 0
end
unlet balance carried gate headroom
let balance = abs(i(VDA_PMOS_B) - i(VDB_PMOS_B))/tail
let carried = abs(i(VDA_PMOS_B) + i(VDB_PMOS_B))/tail
let gate = v(pmos_b_ga)/v(vdd)
let headroom = v(vdd) - v(pmos_b_s)
if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2
else
  echo Error: diffpair_pmos_b has no valid operating point
  print balance carried gate headroom
  let valid = 0
end
unlet balance carried gate headroom
let balance = abs(i(VDA_NMOS_ODD) - i(VDB_NMOS_ODD))/tail
let carried = abs(i(VDA_NMOS_ODD) + i(VDB_NMOS_ODD))/tail
let gate = v(nmos_odd_ga)/v(vdd)
let headroom = v(nmos_odd_s)
if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2
else
  echo Error: diffpair_nmos_odd has no valid operating point
  print balance carried gate headroom
  let valid = 0
end
if valid eq 0
  quit 1
end

let offset_nmos_a_mv = 1000*(v(nmos_a_ga) - v(nmos_a_gb))
let offset_pmos_b_mv = 1000*(v(pmos_b_ga) - v(pmos_b_gb))
let offset_nmos_odd_mv = 1000*(v(nmos_odd_ga) - v(nmos_odd_gb))
print offset_nmos_a_mv
print offset_pmos_b_mv
print offset_nmos_odd_mv
let offset_mv = offset_nmos_a_mv
print offset_mv
let offset_mv = offset_pmos_b_mv
print offset_mv
let offset_mv = offset_nmos_odd_mv
print offset_mv

ac lin 1 1k 1k
let gm_nmos_a_us = 1e6*mag(i(VDB_NMOS_A) - i(VDA_NMOS_A))
let gm_pmos_b_us = 1e6*mag(i(VDB_PMOS_B) - i(VDA_PMOS_B))
let gm_nmos_odd_us = 1e6*mag(i(VDB_NMOS_ODD) - i(VDA_NMOS_ODD))
print gm_nmos_a_us
print gm_pmos_b_us
print gm_nmos_odd_us
.endc
.end
