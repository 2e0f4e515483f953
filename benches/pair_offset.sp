Differential pair input offset
.param vdd=3.3
.param tail=10u
.param servo=1e9

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VCOMMON common 0 {vdd/2}

* Drains sit where a diode-connected mirror load would hold them.
VLOAD_N load_n 0 {vdd-1}
VLOAD_P load_p 0 1

* The servos reach the gates through a low-pass at 0.16 uHz, so they set the
* operating point but hold GA still in the ac run, which then gives gm per side.

* NFET PAIR A
ITAIL_NFET_A nfet_a_s 0 {tail}
VDA_NFET_A load_n nfet_a_da 0
VDB_NFET_A load_n nfet_a_db 0
BSERVO_NFET_A nfet_a_servo 0 V = v(common) - servo*(i(VDA_NFET_A) - i(VDB_NFET_A))
RHOLD_NFET_A nfet_a_servo nfet_a_ga 1meg
CHOLD_NFET_A nfet_a_ga 0 1
VINPUT_NFET_A nfet_a_gb common dc 0 ac 1
XNFET_A nfet_a_da nfet_a_db nfet_a_ga nfet_a_gb nfet_a_s 0 diffpair_nfet_a

* PFET PAIR B
ITAIL_PFET_B vdd pfet_b_s {tail}
VDA_PFET_B pfet_b_da load_p 0
VDB_PFET_B pfet_b_db load_p 0
BSERVO_PFET_B pfet_b_servo 0 V = v(common) + servo*(i(VDA_PFET_B) - i(VDB_PFET_B))
RHOLD_PFET_B pfet_b_servo pfet_b_ga 1meg
CHOLD_PFET_B pfet_b_ga 0 1
VINPUT_PFET_B pfet_b_gb common dc 0 ac 1
XPFET_B pfet_b_da pfet_b_db pfet_b_ga pfet_b_gb pfet_b_s vdd diffpair_pfet_b

* NFET PAIR C
ITAIL_NFET_C nfet_c_s 0 {tail}
VDA_NFET_C load_n nfet_c_da 0
VDB_NFET_C load_n nfet_c_db 0
BSERVO_NFET_C nfet_c_servo 0 V = v(common) - servo*(i(VDA_NFET_C) - i(VDB_NFET_C))
RHOLD_NFET_C nfet_c_servo nfet_c_ga 1meg
CHOLD_NFET_C nfet_c_ga 0 1
VINPUT_NFET_C nfet_c_gb common dc 0 ac 1
XNFET_C nfet_c_da nfet_c_db nfet_c_ga nfet_c_gb nfet_c_s 0 diffpair_nfet_c

* MEASUREMENT
.control
op
let offset_nfet_a_mv = 1000*(v(nfet_a_ga) - v(nfet_a_gb))
let offset_pfet_b_mv = 1000*(v(pfet_b_ga) - v(pfet_b_gb))
let offset_nfet_c_mv = 1000*(v(nfet_c_ga) - v(nfet_c_gb))
print offset_nfet_a_mv
print offset_pfet_b_mv
print offset_nfet_c_mv

ac lin 1 1k 1k
let gm_nfet_a_us = 1e6*mag(i(VDB_NFET_A) - i(VDA_NFET_A))
let gm_pfet_b_us = 1e6*mag(i(VDB_PFET_B) - i(VDA_PFET_B))
let gm_nfet_c_us = 1e6*mag(i(VDB_NFET_C) - i(VDA_NFET_C))
print gm_nfet_a_us
print gm_pfet_b_us
print gm_nfet_c_us
.endc
.end
