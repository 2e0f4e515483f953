Resistor array ratio
.param vdd=3.3
.param sheet=2000
.param foot={vdd/2-0.05} top={vdd/2+0.05} idle={vdd/2+0.15}
.csparam foot={foot} top={top} idle={idle}

* The default reltol of 1e-3 leaves each current 0.1% uncertain, so the
* currents are solved to 1 ppm.
.options reltol=1e-6

* Each resistor is measured alone, with 0.1 V across it centred on VDD/2,
* where the front end's gain resistors sit. One drop for every resistor gives
* each about the same mean potential against the body, so the body and voltage
* terms of res_xhigh_po leave at most 0.003% in a ratio. The other resistors
* idle 0.15 V above VDD/2 and the body sits at 0 V, so a short from the
* measured resistor to either draws a current that only one of its two sources
* carries.

* STAGE2 ARRAY
.param unit_stage2={sheet*60/5.73}
.csparam unit_stage2={unit_stage2}
VLOW_STAGE2_R3A stage2_r3a_1 0 {idle}
VHIGH_STAGE2_R3A stage2_r3a_2 0 {idle}
VLOW_STAGE2_R3B stage2_r3b_1 0 {idle}
VHIGH_STAGE2_R3B stage2_r3b_2 0 {idle}
VLOW_STAGE2_R4A stage2_r4a_1 0 {idle}
VHIGH_STAGE2_R4A stage2_r4a_2 0 {idle}
VLOW_STAGE2_R4B stage2_r4b_1 0 {idle}
VHIGH_STAGE2_R4B stage2_r4b_2 0 {idle}
XSTAGE2 stage2_r3a_1 stage2_r3a_2 stage2_r3b_1 stage2_r3b_2 stage2_r4a_1 stage2_r4a_2 stage2_r4b_1 stage2_r4b_2 0 resarray_stage2

* STAGE1 ARRAY
.param unit_stage1={sheet*7.1/2.85}
.csparam unit_stage1={unit_stage1}
VLOW_STAGE1_RFA stage1_rfa_1 0 {idle}
VHIGH_STAGE1_RFA stage1_rfa_2 0 {idle}
VLOW_STAGE1_RG stage1_rg_1 0 {idle}
VHIGH_STAGE1_RG stage1_rg_2 0 {idle}
VLOW_STAGE1_RFB stage1_rfb_1 0 {idle}
VHIGH_STAGE1_RFB stage1_rfb_2 0 {idle}
XSTAGE1 stage1_rfa_1 stage1_rfa_2 stage1_rg_1 stage1_rg_2 stage1_rfb_1 stage1_rfb_2 0 resarray_stage1

* DIVIDER ARRAY
.param unit_divider={sheet*10/2.85}
.csparam unit_divider={unit_divider}
VLOW_DIVIDER_RA divider_ra_1 0 {idle}
VHIGH_DIVIDER_RA divider_ra_2 0 {idle}
VLOW_DIVIDER_RB divider_rb_1 0 {idle}
VHIGH_DIVIDER_RB divider_rb_2 0 {idle}
XDIVIDER divider_ra_1 divider_ra_2 divider_rb_1 divider_rb_2 0 resarray_divider

* MEASUREMENT
* Each op leaves its own plot, op1 for the first resistor. A current fails its
* check when it is missing, not a number, more than a factor of 3 from units x
* sheet x L/W, or not returned through the resistor's other port to 1e-4.
* ngspice keeps a vector's old value when a new one cannot be read, so each
* check starts without the vectors of the one before. A run whose operating
* point fails a check quits with an error before it prints a figure.
.control
alter VLOW_STAGE2_R3A dc=$&foot
alter VHIGH_STAGE2_R3A dc=$&top
op
let current_stage2_r3a = -i(VHIGH_STAGE2_R3A)
let return_stage2_r3a = i(VLOW_STAGE2_R3A)
alter VLOW_STAGE2_R3A dc=$&idle
alter VHIGH_STAGE2_R3A dc=$&idle
alter VLOW_STAGE2_R3B dc=$&foot
alter VHIGH_STAGE2_R3B dc=$&top
op
let current_stage2_r3b = -i(VHIGH_STAGE2_R3B)
let return_stage2_r3b = i(VLOW_STAGE2_R3B)
alter VLOW_STAGE2_R3B dc=$&idle
alter VHIGH_STAGE2_R3B dc=$&idle
alter VLOW_STAGE2_R4A dc=$&foot
alter VHIGH_STAGE2_R4A dc=$&top
op
let current_stage2_r4a = -i(VHIGH_STAGE2_R4A)
let return_stage2_r4a = i(VLOW_STAGE2_R4A)
alter VLOW_STAGE2_R4A dc=$&idle
alter VHIGH_STAGE2_R4A dc=$&idle
alter VLOW_STAGE2_R4B dc=$&foot
alter VHIGH_STAGE2_R4B dc=$&top
op
let current_stage2_r4b = -i(VHIGH_STAGE2_R4B)
let return_stage2_r4b = i(VLOW_STAGE2_R4B)
alter VLOW_STAGE2_R4B dc=$&idle
alter VHIGH_STAGE2_R4B dc=$&idle
alter VLOW_STAGE1_RFA dc=$&foot
alter VHIGH_STAGE1_RFA dc=$&top
op
let current_stage1_rfa = -i(VHIGH_STAGE1_RFA)
let return_stage1_rfa = i(VLOW_STAGE1_RFA)
alter VLOW_STAGE1_RFA dc=$&idle
alter VHIGH_STAGE1_RFA dc=$&idle
alter VLOW_STAGE1_RG dc=$&foot
alter VHIGH_STAGE1_RG dc=$&top
op
let current_stage1_rg = -i(VHIGH_STAGE1_RG)
let return_stage1_rg = i(VLOW_STAGE1_RG)
alter VLOW_STAGE1_RG dc=$&idle
alter VHIGH_STAGE1_RG dc=$&idle
alter VLOW_STAGE1_RFB dc=$&foot
alter VHIGH_STAGE1_RFB dc=$&top
op
let current_stage1_rfb = -i(VHIGH_STAGE1_RFB)
let return_stage1_rfb = i(VLOW_STAGE1_RFB)
alter VLOW_STAGE1_RFB dc=$&idle
alter VHIGH_STAGE1_RFB dc=$&idle
alter VLOW_DIVIDER_RA dc=$&foot
alter VHIGH_DIVIDER_RA dc=$&top
op
let current_divider_ra = -i(VHIGH_DIVIDER_RA)
let return_divider_ra = i(VLOW_DIVIDER_RA)
alter VLOW_DIVIDER_RA dc=$&idle
alter VHIGH_DIVIDER_RA dc=$&idle
alter VLOW_DIVIDER_RB dc=$&foot
alter VHIGH_DIVIDER_RB dc=$&top
op
let current_divider_rb = -i(VHIGH_DIVIDER_RB)
let return_divider_rb = i(VLOW_DIVIDER_RB)
alter VLOW_DIVIDER_RB dc=$&idle
alter VHIGH_DIVIDER_RB dc=$&idle
let valid = 1
unlet current leak
let current = op1.current_stage2_r3a
let leak = abs(current - op1.return_stage2_r3a)
let expected = 0.1/(2*unit_stage2)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_stage2 has no valid operating point at R3A
  print current expected leak
  let valid = 0
end
unlet current leak
let current = op2.current_stage2_r3b
let leak = abs(current - op2.return_stage2_r3b)
let expected = 0.1/(2*unit_stage2)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_stage2 has no valid operating point at R3B
  print current expected leak
  let valid = 0
end
unlet current leak
let current = op3.current_stage2_r4a
let leak = abs(current - op3.return_stage2_r4a)
let expected = 0.1/(4*unit_stage2)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_stage2 has no valid operating point at R4A
  print current expected leak
  let valid = 0
end
unlet current leak
let current = op4.current_stage2_r4b
let leak = abs(current - op4.return_stage2_r4b)
let expected = 0.1/(4*unit_stage2)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_stage2 has no valid operating point at R4B
  print current expected leak
  let valid = 0
end
unlet current leak
let current = op5.current_stage1_rfa
let leak = abs(current - op5.return_stage1_rfa)
let expected = 0.1/(49*unit_stage1)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_stage1 has no valid operating point at RFA
  print current expected leak
  let valid = 0
end
unlet current leak
let current = op6.current_stage1_rg
let leak = abs(current - op6.return_stage1_rg)
let expected = 0.1/(2*unit_stage1)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_stage1 has no valid operating point at RG
  print current expected leak
  let valid = 0
end
unlet current leak
let current = op7.current_stage1_rfb
let leak = abs(current - op7.return_stage1_rfb)
let expected = 0.1/(49*unit_stage1)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_stage1 has no valid operating point at RFB
  print current expected leak
  let valid = 0
end
unlet current leak
let current = op8.current_divider_ra
let leak = abs(current - op8.return_divider_ra)
let expected = 0.1/(4*unit_divider)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_divider has no valid operating point at RA
  print current expected leak
  let valid = 0
end
unlet current leak
let current = op9.current_divider_rb
let leak = abs(current - op9.return_divider_rb)
let expected = 0.1/(4*unit_divider)
if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current
else
  echo Error: resarray_divider has no valid operating point at RB
  print current expected leak
  let valid = 0
end
if valid eq 0
  quit 1
end

let resistance_stage2_r3a = 0.1/op1.current_stage2_r3a
let resistance_stage2_r3b = 0.1/op2.current_stage2_r3b
let resistance_stage2_r4a = 0.1/op3.current_stage2_r4a
let resistance_stage2_r4b = 0.1/op4.current_stage2_r4b
let resistance_stage1_rfa = 0.1/op5.current_stage1_rfa
let resistance_stage1_rg = 0.1/op6.current_stage1_rg
let resistance_stage1_rfb = 0.1/op7.current_stage1_rfb
let resistance_divider_ra = 0.1/op8.current_divider_ra
let resistance_divider_rb = 0.1/op9.current_divider_rb
let ratio_error_stage2_r4a_r3a_pct = 100*(resistance_stage2_r4a/resistance_stage2_r3a*2/4 - 1)
let ratio_error_stage2_r4b_r3b_pct = 100*(resistance_stage2_r4b/resistance_stage2_r3b*2/4 - 1)
let ratio_error_stage2_r3b_r3a_pct = 100*(resistance_stage2_r3b/resistance_stage2_r3a*2/2 - 1)
let ratio_error_stage2_r4b_r4a_pct = 100*(resistance_stage2_r4b/resistance_stage2_r4a*4/4 - 1)
let ratio_error_stage1_rfa_rg_pct = 100*(resistance_stage1_rfa/resistance_stage1_rg*2/49 - 1)
let ratio_error_stage1_rfb_rg_pct = 100*(resistance_stage1_rfb/resistance_stage1_rg*2/49 - 1)
let ratio_error_stage1_rfb_rfa_pct = 100*(resistance_stage1_rfb/resistance_stage1_rfa*49/49 - 1)
let ratio_error_divider_rb_ra_pct = 100*(resistance_divider_rb/resistance_divider_ra*4/4 - 1)
print ratio_error_stage2_r4a_r3a_pct
print ratio_error_stage2_r4b_r3b_pct
print ratio_error_stage2_r3b_r3a_pct
print ratio_error_stage2_r4b_r4a_pct
print ratio_error_stage1_rfa_rg_pct
print ratio_error_stage1_rfb_rg_pct
print ratio_error_stage1_rfb_rfa_pct
print ratio_error_divider_rb_ra_pct
let ratio_error_pct = ratio_error_stage2_r4a_r3a_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_stage2_r4b_r3b_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_stage2_r3b_r3a_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_stage2_r4b_r4a_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_stage1_rfa_rg_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_stage1_rfb_rg_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_stage1_rfb_rfa_pct
print ratio_error_pct
let ratio_error_pct = ratio_error_divider_rb_ra_pct
print ratio_error_pct
.endc
.end
