Cascode current mirror ratio
.param vdd=3.3
.param servo=1e9
.param drain=1.2
.param cascode=1.6
.param reference_nfet_a=10u ratio_nfet_a=2
.param reference_pfet_b=10u ratio_pfet_b=1
.param reference_nfet_c=5u ratio_nfet_c=4

* SUPPLIES
VSUPPLY vdd 0 {vdd}
VDRAINN drain_n 0 {drain}
VDRAINP vdd drain_p {drain}
VCASCODEN cascode_n 0 {cascode}
VCASCODEP vdd cascode_p {cascode}

* NFET MIRROR A
VREFERENCENA drain_n nfet_a_dr 0
VOUTPUTNA drain_n nfet_a_do 0
BSERVONA nfet_a_g 0 V = servo*(reference_nfet_a - i(VREFERENCENA))
XNA nfet_a_dr nfet_a_do nfet_a_g cascode_n 0 0 mirror_nfet_a

* PFET MIRROR B
VREFERENCEPB pfet_b_dr drain_p 0
VOUTPUTPB pfet_b_do drain_p 0
BSERVOPB pfet_b_g 0 V = v(vdd) - servo*(reference_pfet_b - i(VREFERENCEPB))
XPB pfet_b_dr pfet_b_do pfet_b_g cascode_p vdd vdd mirror_pfet_b

* NFET MIRROR C
VREFERENCENC drain_n nfet_c_dr 0
VOUTPUTNC drain_n nfet_c_do 0
BSERVONC nfet_c_g 0 V = servo*(reference_nfet_c - i(VREFERENCENC))
XNC nfet_c_dr nfet_c_do nfet_c_g cascode_n 0 0 mirror_nfet_c

.control
op
let ratio_error_nfet_a_pct = 100*(i(VOUTPUTNA)/(ratio_nfet_a*i(VREFERENCENA)) - 1)
let ratio_error_pfet_b_pct = 100*(i(VOUTPUTPB)/(ratio_pfet_b*i(VREFERENCEPB)) - 1)
let ratio_error_nfet_c_pct = 100*(i(VOUTPUTNC)/(ratio_nfet_c*i(VREFERENCENC)) - 1)
print ratio_error_nfet_a_pct
print ratio_error_pfet_b_pct
print ratio_error_nfet_c_pct
print v(nfet_a_g) v(pfet_b_g) v(nfet_c_g) i(VREFERENCENA) i(VREFERENCEPB) i(VREFERENCENC) v(xna.nr) v(xnc.nr) v(xpb.nr) v(xna.no)
.endc
.end
