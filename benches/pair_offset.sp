Differential pair input offset
.param vdd=3.3
.param tail=10u
.param servo=1e9

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VCOMMON common 0 {vdd/2}
VLOADN load_n 0 {vdd-1}
VLOADP load_p 0 1

* NFET PAIR A
ITAILNA nfet_a_s 0 {tail}
VSENSENAA load_n nfet_a_da 0
VSENSENAB load_n nfet_a_db 0
BSERVONA nfet_a_servo 0 V = v(common) - servo*(i(VSENSENAA) - i(VSENSENAB))
RHOLDNA nfet_a_servo nfet_a_ga 1meg
CHOLDNA nfet_a_ga 0 1
VINNA nfet_a_gb common dc 0 ac 1
XNA nfet_a_da nfet_a_db nfet_a_ga nfet_a_gb nfet_a_s 0 diffpair_nfet_a

* PFET PAIR B
ITAILPB vdd pfet_b_s {tail}
VSENSEPBA pfet_b_da load_p 0
VSENSEPBB pfet_b_db load_p 0
BSERVOPB pfet_b_servo 0 V = v(common) + servo*(i(VSENSEPBA) - i(VSENSEPBB))
RHOLDPB pfet_b_servo pfet_b_ga 1meg
CHOLDPB pfet_b_ga 0 1
VINPB pfet_b_gb common dc 0 ac 1
XPB pfet_b_da pfet_b_db pfet_b_ga pfet_b_gb pfet_b_s vdd diffpair_pfet_b

* NFET PAIR C
ITAILNC nfet_c_s 0 {tail}
VSENSENCA load_n nfet_c_da 0
VSENSENCB load_n nfet_c_db 0
BSERVONC nfet_c_servo 0 V = v(common) - servo*(i(VSENSENCA) - i(VSENSENCB))
RHOLDNC nfet_c_servo nfet_c_ga 1meg
CHOLDNC nfet_c_ga 0 1
VINNC nfet_c_gb common dc 0 ac 1
XNC nfet_c_da nfet_c_db nfet_c_ga nfet_c_gb nfet_c_s 0 diffpair_nfet_c

.control
op
let offset_nfet_a_mv = 1000*(v(nfet_a_ga) - v(nfet_a_gb))
let offset_pfet_b_mv = 1000*(v(pfet_b_ga) - v(pfet_b_gb))
let offset_nfet_c_mv = 1000*(v(nfet_c_ga) - v(nfet_c_gb))
print offset_nfet_a_mv
print offset_pfet_b_mv
print offset_nfet_c_mv
print v(nfet_a_s) v(pfet_b_s) v(nfet_c_s) i(VSENSENAA) i(VSENSEPBA)

ac lin 1 1k 1k
let gm_nfet_a_us = 1e6*mag(i(VSENSENAB) - i(VSENSENAA))
let gm_pfet_b_us = 1e6*mag(i(VSENSEPBB) - i(VSENSEPBA))
let gm_nfet_c_us = 1e6*mag(i(VSENSENCB) - i(VSENSENCA))
print gm_nfet_a_us
print gm_pfet_b_us
print gm_nfet_c_us
.endc
.end
