Trim DAC DC figures: unit current, junction currents at codes 0, 31, 32 and 63, least code step, change over junction voltage and supply
.param vdd=3.3

* SUPPLIES
* The transient feeds the DAC from the trim reference, at the corner's supply
* for 1 ms and then at 3.63 V and 2.97 V, each point read 1.2 ms or more after
* its step, as in the trim reference's dc deck. The dc sweeps that follow run
* at the corner's supply (the DC values) with the reference unpowered.
VSUPPLY vdd 0 DC {vdd} PWL(0 {vdd} 1m {vdd} 1.8m 3.63 3.2m 3.63 4m 2.97 5.4m 2.97)
VSENSE vdd vdd_dut 0
VREFERENCE vdd_ref 0 DC 0 PWL(0 {vdd} 1m {vdd} 1.8m 3.63 3.2m 3.63 4m 2.97 5.4m 2.97)

* JUNCTIONS
* JA and JB sit at VDD/2, and VSHIFT moves both.
EMIDDLE middle 0 vdd 0 0.5
VSHIFT junction middle DC 0
VJA junction ja 0
VJB junction jb 0

* CODE
* In the transient SEL0 to SEL5 set the code: 32 to 1 ms, 0 to 3 ms, 63 to
* 5.2 ms, then 0. In the dc sweeps they are 0, and the B sources decode the
* code from VCODE.
VCODE code 0 DC 0
VSEL0 sel0 0 DC 0 PWL(0 0 3m 0 3.001m 1 5.2m 1 5.201m 0)
VSEL1 sel1 0 DC 0 PWL(0 0 3m 0 3.001m 1 5.2m 1 5.201m 0)
VSEL2 sel2 0 DC 0 PWL(0 0 3m 0 3.001m 1 5.2m 1 5.201m 0)
VSEL3 sel3 0 DC 0 PWL(0 0 3m 0 3.001m 1 5.2m 1 5.201m 0)
VSEL4 sel4 0 DC 0 PWL(0 0 3m 0 3.001m 1 5.2m 1 5.201m 0)
VSEL5 sel5 0 DC 0 PWL(0 1 1m 1 1.001m 0 3m 0 3.001m 1 5.2m 1 5.201m 0)
BTRIM0 trim0 0 V = v(vdd_dut)*min(1, v(sel0) + floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
BTRIM1 trim1 0 V = v(vdd_dut)*min(1, v(sel1) + floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
BTRIM2 trim2 0 V = v(vdd_dut)*min(1, v(sel2) + floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
BTRIM3 trim3 0 V = v(vdd_dut)*min(1, v(sel3) + floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
BTRIM4 trim4 0 V = v(vdd_dut)*min(1, v(sel4) + floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
BTRIM5 trim5 0 V = v(vdd_dut)*min(1, v(sel5) + floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))

* FEED
* The reference's output reaches IREF through SCUT, closed in the transient.
* The dc sweeps solve their operating points from scratch, which the trim
* reference does not survive (its dc deck lists the false states), so there
* the reference is unpowered and cut off, and IFEED carries the current that
* it gave at 1 ms. The DAC keeps its mismatch sample, because the run has no
* reset.
XREF vdd_ref 0 reference trimref
SCUT reference feed cut 0 CUT
VCUT cut 0 DC 0 PWL(0 1 1 1)
.model CUT sw vt=0.5 vh=0.2 ron=1 roff=1e15
VFEED feed iref 0
IFEED 0 iref DC 0

XDUT vdd_dut 0 iref ja jb trim0 trim1 trim2 trim3 trim4 trim5 trimdac

* OPERATING POINT
* The trim reference starts from its dc deck's .ic values. The DAC's mirror
* is held near its own as well: without, the t = 0 point of 1 run in 200 at
* the corners settled with IREF at 4.3 V and the units' gate at -0.5 V, and
* gmin stepping overflowed a unit of RB in 2 of 200 mismatch samples. The dc
* sweeps start from the same values as nodesets.
.ic v(xref.rp)={vdd - 0.09} v(xref.nb)=0.85 v(xref.cg)=0.6 v(xref.st)=0.01 v(xref.cd)=1.6
.ic v(iref)=1.3 v(xdut.ng)=0.93 v(xdut.dm)=0.36
.nodeset v(iref)=1.3 v(xdut.ng)=0.93 v(xdut.dm)=0.36
.options reltol=1e-6 method=gear

* MEASUREMENT
* Each check passes only through its if branch, so a missing or NaN value
* fails.
.control
let valid = 1
tran 10u 5.4m 0 20u
unlet rail feed_current early_feed ja_mid jb_mid early_ja_mid dac_supply rp_drop st pg nb pcas ncas cg cd cm p1m p2m pcm
unlet ng dm iref_voltage c5 a5 b5 high_jb0 high_ja0 high_ja63 high_jb63 early_high_ja63 low_ja63 low_jb63 low_ja0 low_jb0 early_low_jb0
let rp_wave = v(vdd_ref) - v(xref.rp)
meas tran rail find v(vdd_dut) at=1m
meas tran feed_current find i(VFEED) at=1m
meas tran early_feed find i(VFEED) at=0.5m
meas tran ja_mid find i(VJA) at=1m
meas tran jb_mid find i(VJB) at=1m
meas tran early_ja_mid find i(VJA) at=0.5m
meas tran dac_supply find i(VSENSE) at=1m
meas tran rp_drop find rp_wave at=1m
meas tran st find v(xref.st) at=1m
meas tran pg find v(xref.pg) at=1m
meas tran nb find v(xref.nb) at=1m
meas tran pcas find v(xref.pcas) at=1m
meas tran ncas find v(xref.ncas) at=1m
meas tran cg find v(xref.cg) at=1m
meas tran cd find v(xref.cd) at=1m
meas tran cm find v(xref.cm) at=1m
meas tran p1m find v(xref.p1m) at=1m
meas tran p2m find v(xref.p2m) at=1m
meas tran pcm find v(xref.pcm) at=1m
meas tran ng find v(xdut.ng) at=1m
meas tran dm find v(xdut.dm) at=1m
meas tran iref_voltage find v(iref) at=1m
meas tran c5 find v(xdut.c5) at=1m
meas tran a5 find v(xdut.a5) at=1m
meas tran b5 find v(xdut.b5) at=1m
meas tran high_ja0 find i(VJA) at=3m
meas tran high_jb0 find i(VJB) at=3m
meas tran early_high_ja63 find i(VJA) at=3.1m
meas tran high_ja63 find i(VJA) at=3.2m
meas tran high_jb63 find i(VJB) at=3.2m
meas tran low_ja63 find i(VJA) at=5.2m
meas tran low_jb63 find i(VJB) at=5.2m
meas tran early_low_jb0 find i(VJB) at=5.3m
meas tran low_ja0 find i(VJA) at=5.4m
meas tran low_jb0 find i(VJB) at=5.4m

* The trim reference must be in its designed state (see its dc deck), and the
* DAC's nodes between the rails with bit 5 steered to JA at 1 ms.
if feed_current ge 0.1e-6 and feed_current le 2e-6 and abs(feed_current/early_feed - 1) le 1e-4 and rp_drop ge 0.02 and rp_drop le 0.3 and st ge 0 and st le 0.2 and pg ge 0 and pg le rail and nb ge 0 and nb le rail and pcas ge 0 and pcas le rail and ncas ge 0 and ncas le rail and cg ge 0 and cg le rail and cd ge 0 and cd le rail and cm ge 0 and cm le rail and p1m ge 0 and p1m le rail and p2m ge 0 and p2m le rail and pcm ge 0 and pcm le rail
else
  echo Error: trimref feeding the DAC is not in its designed state
  print feed_current early_feed rp_drop st pg nb pcas ncas cg cd cm p1m p2m pcm
  let valid = 0
end
if ja_mid ge 0.2e-6 and ja_mid le 2e-6 and jb_mid ge 0.2e-6 and jb_mid le 2e-6 and abs(ja_mid/early_ja_mid - 1) le 1e-4 and ng ge 0 and ng le rail and dm ge 0 and dm le rail and iref_voltage ge 0 and iref_voltage le rail and c5 ge 0 and c5 le rail and a5 ge 0.9*rail and a5 le rail and b5 ge 0 and b5 le 0.1*rail and abs(dac_supply) le 0.1e-6
else
  echo Error: trimdac has no valid operating point at code 32
  print ja_mid jb_mid early_ja_mid ng dm iref_voltage c5 a5 b5 dac_supply
  let valid = 0
end
if high_jb0 ge 0.5e-6 and high_jb0 le 4e-6 and high_ja63 ge 0.5e-6 and high_ja63 le 4e-6 and low_ja63 ge 0.5e-6 and low_ja63 le 4e-6 and low_jb0 ge 0.5e-6 and low_jb0 le 4e-6 and abs(high_ja63/early_high_ja63 - 1) le 1e-4 and abs(low_jb0/early_low_jb0 - 1) le 1e-4 and high_ja0 le 0.01*high_jb0 and high_jb63 le 0.01*high_ja63 and low_ja0 le 0.01*low_jb0 and low_jb63 le 0.01*low_ja63
else
  echo Error: trimdac has no valid operating point at code 0 or 63 at 3.63 V or 2.97 V
  print high_ja0 high_jb0 high_ja63 early_high_ja63 high_jb63 low_ja63 low_jb63 low_ja0 low_jb0 early_low_jb0
  let valid = 0
end
if valid eq 0
  quit 1
end
set transient = $curplot

* CODES
* The unpowered reference leaves its nodes to leakage, and at fs_hot every
* code then needed gmin stepping (18 s a run). rshunt ties them; it moves the
* least step by about 1e-3 LSB and the current of the off side by 14 pA.
alter IFEED dc = feed_current
option rshunt=1e12
dc VCODE 0 63 1
unlet ja jb total steps least corner_rail
let corner_rail = {$transient}.rail
let ja = i(VJA)
let jb = i(VJB)
let total = ja + jb
let steps = ja[1,63] - ja[0,62]
if length(ja) eq 64 and vecmin(ja) ge -1e-9 and vecmax(ja) le 4e-6 and vecmin(jb) ge -1e-9 and vecmax(jb) le 4e-6 and vecmin(total) ge 0.99*vecmax(total) and vecmin(v(xdut.dm)) ge 0 and vecmax(v(xdut.dm)) le corner_rail and vecmin(v(xdut.ng)) ge 0 and vecmax(v(xdut.ng)) le corner_rail
else
  echo Error: trimdac has no valid operating point over the 64 codes
  print length(ja) vecmin(ja) vecmax(ja) vecmin(jb) vecmax(jb) vecmin(total) vecmax(total)
  quit 1
end
let sweep_unit = mean(total)/63
let least = vecmin(steps)/sweep_unit
set codes = $curplot

* JUNCTION VOLTAGE
* Both junctions move from 1.2 V to VDD - 1.0 V, with the whole current on JA
* (code 63) and then on JB (code 0).
unlet low high span
let low = 1.2 - {$transient}.rail/2
let high = {$transient}.rail/2 - 1
let span = (high - low)/4
set sweep_low = $&low
set sweep_high = $&high
set sweep_step = $&span
alter VCODE dc = 63
dc VSHIFT $sweep_low $sweep_high $sweep_step
unlet ja_sweep
let ja_sweep = i(VJA)
set junction_a = $curplot
alter VCODE dc = 0
dc VSHIFT $sweep_low $sweep_high $sweep_step
unlet ja_junction jb_junction
let ja_junction = {$junction_a}.ja_sweep
let jb_junction = i(VJB)
if length(ja_junction) eq 5 and length(jb_junction) eq 5 and vecmin(ja_junction) ge 0.5e-6 and vecmax(ja_junction) le 4e-6 and vecmin(jb_junction) ge 0.5e-6 and vecmax(jb_junction) le 4e-6
else
  echo Error: trimdac has no valid operating point over the junction voltage
  print length(ja_junction) length(jb_junction) vecmin(ja_junction) vecmax(ja_junction) vecmin(jb_junction) vecmax(jb_junction)
  quit 1
end

* FIGURES
let unit_na = 1e9*({$transient}.ja_mid + {$transient}.jb_mid)/63
print unit_na
let current_ua = 1e6*({$transient}.feed_current + {$transient}.ja_mid + {$transient}.jb_mid + {$transient}.dac_supply)
print current_ua
let ja_code0_na = 1e9*{$codes}.ja[0]
let jb_code0_na = 1e9*{$codes}.jb[0]
let ja_code31_na = 1e9*{$codes}.ja[31]
let jb_code31_na = 1e9*{$codes}.jb[31]
let ja_code32_na = 1e9*{$codes}.ja[32]
let jb_code32_na = 1e9*{$codes}.jb[32]
let ja_code63_na = 1e9*{$codes}.ja[63]
let jb_code63_na = 1e9*{$codes}.jb[63]
print ja_code0_na jb_code0_na ja_code31_na jb_code31_na ja_code32_na jb_code32_na ja_code63_na jb_code63_na
let least_step_lsb = {$codes}.least
print least_step_lsb
let junction_change_pct = 100*(ja_junction[4]/ja_junction[0] - 1)
print junction_change_pct
let junction_change_pct = 100*(jb_junction[4]/jb_junction[0] - 1)
print junction_change_pct
* The correction follows JA - JB.
let supply_change_pct = 100*(({$transient}.high_ja0 - {$transient}.high_jb0)/({$transient}.low_ja0 - {$transient}.low_jb0) - 1)
print supply_change_pct
let supply_change_pct = 100*(({$transient}.high_ja63 - {$transient}.high_jb63)/({$transient}.low_ja63 - {$transient}.low_jb63) - 1)
print supply_change_pct
.endc
.end
