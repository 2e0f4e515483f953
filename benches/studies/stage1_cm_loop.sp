Stage 1 common-mode loop with distributed feedback resistors
.param pi=3.14159265358979
.param gain=1e4
.param gain_bandwidth=1meg
.param second_pole=10meg
.param output_resistance=1k
.param load_capacitance=10p
.param feedback_resistance=1meg
.param unit_resistance={feedback_resistance/49}
.param line_pole=200k
* 2.4324 solves |cosh(sqrt(j*x))| = sqrt(2), the -3 dB point of the open-ended line at x = w*R*C
.param feedback_capacitance={2.4324/(2*pi*line_pole*feedback_resistance)}
.param unit_capacitance={feedback_capacitance/49}
.param step=0.1
.csparam step={step}
.options noinit

* LINE SEGMENT
.subckt segment a b ohms=1 farads=1
RA a centre {ohms/2}
RB centre b {ohms/2}
CSUBSTRATE centre 0 {farads}
.ends

* DISTRIBUTED LINE
.subckt line near far resistance=1 capacitance=1
X1 near tap1 segment ohms={resistance/20} farads={capacitance/20}
X2 tap1 tap2 segment ohms={resistance/20} farads={capacitance/20}
X3 tap2 tap3 segment ohms={resistance/20} farads={capacitance/20}
X4 tap3 tap4 segment ohms={resistance/20} farads={capacitance/20}
X5 tap4 tap5 segment ohms={resistance/20} farads={capacitance/20}
X6 tap5 tap6 segment ohms={resistance/20} farads={capacitance/20}
X7 tap6 tap7 segment ohms={resistance/20} farads={capacitance/20}
X8 tap7 tap8 segment ohms={resistance/20} farads={capacitance/20}
X9 tap8 tap9 segment ohms={resistance/20} farads={capacitance/20}
X10 tap9 tap10 segment ohms={resistance/20} farads={capacitance/20}
X11 tap10 tap11 segment ohms={resistance/20} farads={capacitance/20}
X12 tap11 tap12 segment ohms={resistance/20} farads={capacitance/20}
X13 tap12 tap13 segment ohms={resistance/20} farads={capacitance/20}
X14 tap13 tap14 segment ohms={resistance/20} farads={capacitance/20}
X15 tap14 tap15 segment ohms={resistance/20} farads={capacitance/20}
X16 tap15 tap16 segment ohms={resistance/20} farads={capacitance/20}
X17 tap16 tap17 segment ohms={resistance/20} farads={capacitance/20}
X18 tap17 tap18 segment ohms={resistance/20} farads={capacitance/20}
X19 tap18 tap19 segment ohms={resistance/20} farads={capacitance/20}
X20 tap19 far segment ohms={resistance/20} farads={capacitance/20}
.ends

* OPERATIONAL AMPLIFIER
* second=0 leaves the second pole out
.subckt opamp plus minus output second=0
GINPUT 0 integrator plus minus {gain/1meg}
RINTEGRATOR integrator 0 1meg
CINTEGRATOR integrator 0 {gain/(2*pi*1meg*gain_bandwidth)}
EBUFFER buffered 0 integrator 0 1
RPOLE buffered filtered 1k
CPOLE filtered 0 {second/(2*pi*1k*second_pole)}
EDRIVE drive 0 filtered 0 1
ROUTPUT drive output {output_resistance}
.ends

* BROKEN LOOP
* Half of Rg runs from the junction to the midpoint of Rg, open in common mode and ground in differential mode
.subckt loop junction midpoint bypass=0 second=0
VTEST minus 0 dc 0 ac 1
XAMPLIFIER 0 minus output opamp second={second}
CLOAD output 0 {load_capacitance}
XFEEDBACK output junction line resistance={feedback_resistance} capacitance={feedback_capacitance}
CBYPASS output junction {bypass}
XGAIN junction midpoint line resistance={unit_resistance} capacitance={unit_capacitance}
.ends

* STAGE 1
.subckt stage plus_a plus_b output_a output_b bypass=0 second=0
XAMPLIFIERA plus_a junction_a output_a opamp second={second}
XAMPLIFIERB plus_b junction_b output_b opamp second={second}
CLOADA output_a 0 {load_capacitance}
CLOADB output_b 0 {load_capacitance}
XFEEDBACKA output_a junction_a line resistance={feedback_resistance} capacitance={feedback_capacitance}
XFEEDBACKB output_b junction_b line resistance={feedback_resistance} capacitance={feedback_capacitance}
CBYPASSA output_a junction_a {bypass}
CBYPASSB output_b junction_b {bypass}
XGAINA junction_a midpoint line resistance={unit_resistance} capacitance={unit_capacitance}
XGAINB junction_b midpoint line resistance={unit_resistance} capacitance={unit_capacitance}
.ends

* LINE ALONE
VLINE line_near 0 dc 0 ac 1
XLINE line_near line_far line resistance={feedback_resistance} capacitance={feedback_capacitance}

* COMMON-MODE LOOPS
XCMNOCAP cm_return_nocap cm_midpoint_nocap loop
XCM2PF cm_return_2pf cm_midpoint_2pf loop bypass=2p
XCMHALFPF cm_return_halfpf cm_midpoint_halfpf loop bypass=0.5p
XCMNOCAPTWOPOLE cm_return_nocap_twopole cm_midpoint_nocap_twopole loop second=1
XCM2PFTWOPOLE cm_return_2pf_twopole cm_midpoint_2pf_twopole loop bypass=2p second=1
XCMHALFPFTWOPOLE cm_return_halfpf_twopole cm_midpoint_halfpf_twopole loop bypass=0.5p second=1

* DIFFERENTIAL LOOPS
XDMNOCAP dm_return_nocap 0 loop
XDM2PF dm_return_2pf 0 loop bypass=2p
XDMHALFPF dm_return_halfpf 0 loop bypass=0.5p
XDMNOCAPTWOPOLE dm_return_nocap_twopole 0 loop second=1
XDM2PFTWOPOLE dm_return_2pf_twopole 0 loop bypass=2p second=1
XDMHALFPFTWOPOLE dm_return_halfpf_twopole 0 loop bypass=0.5p second=1

* COMMON-MODE STEP
VCOMMON common 0 dc 0 ac 1 pulse(0 {step} 1u 10n 10n 1 2)
XSTEPNOCAP common common step_a_nocap step_b_nocap stage
XSTEP2PF common common step_a_2pf step_b_2pf stage bypass=2p
XSTEPHALFPF common common step_a_halfpf step_b_halfpf stage bypass=0.5p
XSTEPNOCAPTWOPOLE common common step_a_nocap_twopole step_b_nocap_twopole stage second=1
XSTEP2PFTWOPOLE common common step_a_2pf_twopole step_b_2pf_twopole stage bypass=2p second=1
XSTEPHALFPFTWOPOLE common common step_a_halfpf_twopole step_b_halfpf_twopole stage bypass=0.5p second=1

* DIFFERENTIAL GAIN
VPLUS plus 0 dc 0 ac 0.5
VMINUS minus 0 dc 0 ac -0.5
XGAINNOCAP plus minus gain_a_nocap gain_b_nocap stage
XGAIN2PF plus minus gain_a_2pf gain_b_2pf stage bypass=2p
XGAINHALFPF plus minus gain_a_halfpf gain_b_halfpf stage bypass=0.5p
XGAINNOCAPTWOPOLE plus minus gain_a_nocap_twopole gain_b_nocap_twopole stage second=1
XGAIN2PFTWOPOLE plus minus gain_a_2pf_twopole gain_b_2pf_twopole stage bypass=2p second=1
XGAINHALFPFTWOPOLE plus minus gain_a_halfpf_twopole gain_b_halfpf_twopole stage bypass=0.5p second=1

.control
set num_threads=1
ac dec 200 1 1g

* LINE POLE
let response = db(v(line_far))
meas ac line_pole_hz when response=-3.0103

* LOOP MARGINS
foreach mode cm dm
  foreach case nocap 2pf halfpf nocap_twopole 2pf_twopole halfpf_twopole
    let loopgain = -v({$mode}_return_{$case})
    let magnitude = db(loopgain)
    let phase = 180*cph(loopgain)/pi
    meas ac {$mode}_unity_hz_{$case} when magnitude=0 cross=last
    let unity = {$mode}_unity_hz_{$case}
    meas ac phase_at_unity find phase at=$&unity
    let {$mode}_pm_deg_{$case} = 180 + phase_at_unity
    print {$mode}_pm_deg_{$case}
  end
end

* CLOSED-LOOP RESPONSE
foreach case nocap 2pf halfpf nocap_twopole 2pf_twopole halfpf_twopole
  let response = db(v(step_a_{$case}))
  meas ac cm_peak_db_{$case} max response
  let response = db(v(gain_a_{$case}) - v(gain_b_{$case}))
  meas ac dm_gain_db_{$case} find response at=10
  let edge = dm_gain_db_{$case} - 3.0103
  meas ac dm_bandwidth_hz_{$case} when response=$&edge
end

* STEP MEASURES
tran 5n 100u 0 5n
foreach case nocap 2pf halfpf nocap_twopole 2pf_twopole halfpf_twopole
  let deviation = v(step_a_{$case}) - step
  let error = abs(deviation)/step
  if error[length(error) - 1] < 0.01
    meas tran peak max v(step_a_{$case}) from=1u to=100u
    let cm_overshoot_pct_{$case} = 100*(peak - step)/step
    print cm_overshoot_pct_{$case}
    meas tran returned when deviation=0 fall=1
    meas tran trough min v(step_a_{$case}) from=$&returned to=100u
    let cm_undershoot_pct_{$case} = 100*(step - trough)/step
    print cm_undershoot_pct_{$case}
    meas tran settled when error=0.01 cross=last
    let cm_settling_s_{$case} = settled - 1u
    print cm_settling_s_{$case}
  else
* A growing swing has no settling time
    meas tran early pp v(step_a_{$case}) from=10u to=20u
    meas tran late pp v(step_a_{$case}) from=90u to=100u
    let cm_swing_growth_{$case} = late/early
    print cm_swing_growth_{$case}
    meas tran first when deviation=0 rise=10
    meas tran last when deviation=0 rise=30
    let cm_oscillation_hz_{$case} = 20/(last - first)
    print cm_oscillation_hz_{$case}
  end
end
.endc
.end
