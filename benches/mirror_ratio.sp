Cascode current mirror ratio
.param vdd=3.3
.param servo=1e9
.param drain=1.2
.param cascode=1.9

* Reference currents are 5 uA for each reference finger.
.param reference_nfet_a=10u ratio_nfet_a=2
.param reference_pfet_b=20u ratio_pfet_b=1
.param reference_nfet_c=10u ratio_nfet_c=4
.csparam ratio_nfet_a={ratio_nfet_a} ratio_pfet_b={ratio_pfet_b} ratio_nfet_c={ratio_nfet_c}

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VDRAIN_N drain_n 0 {drain}
VDRAIN_P vdd drain_p {drain}
VCASCODE_N cascode_n 0 {cascode}
VCASCODE_P vdd cascode_p {cascode}

* NFET MIRROR A
VDR_NFET_A drain_n nfet_a_dr 0
VDO_NFET_A drain_n nfet_a_do 0
BSERVO_NFET_A nfet_a_g 0 V = servo*(reference_nfet_a - i(VDR_NFET_A))
XNFET_A nfet_a_dr nfet_a_do nfet_a_g cascode_n 0 0 mirror_nfet_a

* PFET MIRROR B
VDR_PFET_B pfet_b_dr drain_p 0
VDO_PFET_B pfet_b_do drain_p 0
BSERVO_PFET_B pfet_b_g 0 V = v(vdd) - servo*(reference_pfet_b - i(VDR_PFET_B))
XPFET_B pfet_b_dr pfet_b_do pfet_b_g cascode_p vdd vdd mirror_pfet_b

* NFET MIRROR C
VDR_NFET_C drain_n nfet_c_dr 0
VDO_NFET_C drain_n nfet_c_do 0
BSERVO_NFET_C nfet_c_g 0 V = servo*(reference_nfet_c - i(VDR_NFET_C))
XNFET_C nfet_c_dr nfet_c_do nfet_c_g cascode_n 0 0 mirror_nfet_c

* MEASUREMENT
* The ratio is taken against the reference current that flows, which the
* servo leaves about 1 nA short of its setting. The servos start far from their
* gate voltages, so ngspice reaches the operating point by gmin stepping.
.control
op
let ratio_error_nfet_a_pct = 100*(i(VDO_NFET_A)/(ratio_nfet_a*i(VDR_NFET_A)) - 1)
let ratio_error_pfet_b_pct = 100*(i(VDO_PFET_B)/(ratio_pfet_b*i(VDR_PFET_B)) - 1)
let ratio_error_nfet_c_pct = 100*(i(VDO_NFET_C)/(ratio_nfet_c*i(VDR_NFET_C)) - 1)
print ratio_error_nfet_a_pct
print ratio_error_pfet_b_pct
print ratio_error_nfet_c_pct
.endc
.end
