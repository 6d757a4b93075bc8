slicer offset, kickback and clock-to-q at mid VREF code
.include ../netlist/vref.spice

* At ff_cold, with the driver's legs on the pad, the operating points fail both gmin stepping
* methods and converge only under source stepping. Skipping gmin stepping reaches the same
* points and cuts the run from 255 to 40 CPU s.
.option gminsteps=0

* SUPPLIES
vdd vdd 0 {vdd}
vdl vddl 0 {vdd}
vss vss 0 0

* VREF AT CODE 32
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xladder c5 c4 c3 c2 c1 c0 vtap vddl vss fradq_vref
cwtap vtap vss 10f $ wire estimate
xfilter vtap ref vdd vss vreffilt

* The other seven bits' filters load the ladder as in a byte lane.
xfilter1 vtap ref1 vdd vss vreffilt
xfilter2 vtap ref2 vdd vss vreffilt
xfilter3 vtap ref3 vdd vss vreffilt
xfilter4 vtap ref4 vdd vss vreffilt
xfilter5 vtap ref5 vdd vss vreffilt
xfilter6 vtap ref6 vdd vss vreffilt
xfilter7 vtap ref7 vdd vss vreffilt

* PAD
* The termination is held off during the ramps so that the pad follows the source at DC at
* every corner. Its devices still load the pad.
vodt odt 0 0
xesd pad vdd vss padesd
xterm pad odt vdd vss rterm
cwpad pad vss 8f $ wire estimate

* IDLE DRIVER
* As in the lane's read path, every leg is off with its gate at the rail that its pre-driver
* holds.
xlegs_pd vss vss vss vss vss vss pad vdd vss drvpd
xlegs_pu vdd vdd vdd vdd vdd vdd pad vdd vss drvpu
cwdrv pad vss 15f $ wire estimate

* A second idle driver follows the pad through its own 40 ohm, and its current gives the
* driver's share of the pad capacitance at the pad's own bias.
eshare sharesrc 0 pad 0 1
rshare sharesrc sharepad 40
xshare_pd vss vss vss vss vss vss sharepad vdd vss drvpd
xshare_pu vdd vdd vdd vdd vdd vdd sharepad vdd vss drvpu
cwshare sharepad vss 15f $ wire estimate

* INPUT
* Run 1 finds the threshold roughly on a fast ramp, run 2 crosses it slowly up and down, and
* run 3 toggles the pad 10 mV either side of it. The run in use is selected by sel1..sel3.
vcentre centre 0 dc {0.7024*vdd} ac 1
vcoarse coarse 0 pwl(0 -45m 2n -45m 20n 45m)
vfine fine 0 pwl(0 -14m 4n -14m 28.4n 8m 29.4n 8m 47.2n -8m 50n -8m)
vtoggle toggle 0 pulse(-10m 10m 0.7n 20p 20p 980p 2n)
vsel1 sel1 0 1
vsel2 sel2 0 0
vsel3 sel3 0 0
bsrc src 0 v = v(centre) + v(sel1) * v(coarse) + v(sel2) * v(fine) + v(sel3) * v(toggle)
rsrc src pad 40

* CLOCKS
* The edge sampler shares the pad and the filtered VREF, half a UI before the data sampler.
vck ckd 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
rck ckd clk 200
veck ecks 0 pulse(0 {vdd} 0.7n 40p 40p 460p 1n)
reck ecks eclk 200

* SAMPLERS
xdata pad ref clk q qb vdd vss sampler
xedge pad ref eclk qe qeb vdd vss sampler

* NEXT STAGES
vrst rst 0 0
xcapture q clk rst qd qdb vdd vss dffr
xqbload qb qbl vdd vss inv1
xretime qe clk rst qed qedb vdd vss dffr
xqebload qeb qebl vdd vss inv1

* TERMINATION ALONE
vpt70 pt70 0 {0.7*vdd}
xterm70 pt70 vdd vdd vss rterm
vpt40 pt40 0 {0.4*vdd}
xterm40 pt40 vdd vdd vss rterm

.control
set num_threads=1
* Values that must outlive an analysis are kept in the const plot.
setplot const
let vddv = 0
let half = 0
let level = vector(64)
let supply = vector(64)
let code = 0
let centre = 0
let threshold = 0
let offset = 0
op
let const.vddv = v(vdd)
let const.half = v(vdd) / 2

* TERMINATION
let rterm_ohm = 0.3 * const.vddv / abs(i(vpt70))
let rterm_low_ohm = 0.6 * const.vddv / abs(i(vpt40))
print rterm_ohm rterm_low_ohm

* VREF CODES
while const.code < 64
  let code = const.code
  let d5 = floor(code / 32) * const.vddv
  let d4 = (floor(code / 16) - 2 * floor(code / 32)) * const.vddv
  let d3 = (floor(code / 8) - 2 * floor(code / 16)) * const.vddv
  let d2 = (floor(code / 4) - 2 * floor(code / 8)) * const.vddv
  let d1 = (floor(code / 2) - 2 * floor(code / 4)) * const.vddv
  let d0 = (code - 2 * floor(code / 2)) * const.vddv
  alter vc5 dc = $&d5
  alter vc4 dc = $&d4
  alter vc3 dc = $&d3
  alter vc2 dc = $&d2
  alter vc1 dc = $&d1
  alter vc0 dc = $&d0
  op
  let const.level[const.code] = v(vtap)
  let const.supply[const.code] = const.vddv * abs(i(vdl))
  let const.code = const.code + 1
end
let level = const.level
let steps = level[1,63] - level[0,62]
let vref_code0_mv = level[0] * 1000
let vref_code32_mv = level[32] * 1000
let vref_code63_mv = level[63] * 1000
let vref_step_max_mv = vecmax(steps) * 1000
let vref_step_min_mv = vecmin(steps) * 1000
let ladder_uw = const.supply[32] * 1e6
print vref_code0_mv vref_code32_mv vref_code63_mv vref_step_max_mv vref_step_min_mv ladder_uw

* PAD CAPACITANCE WITH THE TERMINATION ON
let drive = const.vddv
alter vc5 dc = $&drive
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vodt dc = $&drive
ac lin 1 500meg 500meg
let padcur = (v(src) - v(pad)) / 40
let pad_cap_ff = imag(padcur / v(pad)) / (2 * pi * 500e6) * 1e15
let sharecur = (v(sharesrc) - v(sharepad)) / 40
let driver_cap_ff = imag(sharecur / v(sharepad)) / (2 * pi * 500e6) * 1e15
print pad_cap_ff driver_cap_ff
alter vodt dc = 0

* RUN 1 COARSE RAMP
* VREF is still settling from the first kicks, so run 2 is centred on the threshold against
* VREF as it was near the time of the rising crossing in run 2, not on the pad voltage alone.
save pad ref clk q
tran 10p 22n 0 50p
let half = const.half
meas tran ck1_first when v(clk)=$&half rise=1
meas tran q1_up when v(q)=$&half rise=1 from=2n
let edge1 = ck1_first + floor((q1_up - ck1_first) / 1n) * 1n - 20p
let diff = v(pad) - v(ref)
meas tran diff1_up find diff at=$&edge1
meas tran ref1_late find v(ref) at=20n
let const.centre = ref1_late + diff1_up - 2.5m

* RUN 2 FINE RAMPS
alter vsel1 dc = 0
alter vsel2 dc = 1
alter vcentre dc = $&const.centre
save pad ref clk q
tran 10p 50n 0 50p
let half = const.half
let diff = v(pad) - v(ref)
meas tran ck2_first when v(clk)=$&half rise=1
meas tran q2_up when v(q)=$&half rise=1 from=4n
meas tran q2_down when v(q)=$&half fall=1 from=29n
let edge2_up = ck2_first + floor((q2_up - ck2_first) / 1n) * 1n - 20p
let edge2_down = ck2_first + floor((q2_down - ck2_first) / 1n) * 1n - 20p
meas tran diff2_up find diff at=$&edge2_up
meas tran diff2_down find diff at=$&edge2_down
meas tran ref2_early find v(ref) at=7n
meas tran ref2_top max v(ref) from=47n to=50n
meas tran ref2_bottom min v(ref) from=47n to=50n
let offset_mv = (diff2_up + diff2_down) / 2 * 1000
let hysteresis_mv = (diff2_up - diff2_down) * 1000
let kickback_mv = (ref2_top - ref2_bottom) * 1000
print offset_mv hysteresis_mv kickback_mv
let const.offset = offset_mv
let const.threshold = ref2_early + (diff2_up + diff2_down) / 2

* RUN 3 CLOCK TO Q AT 10 MV OVERDRIVE
* Centred like run 2, on VREF as it was at the same time after the start.
alter vsel2 dc = 0
alter vsel3 dc = 1
alter vcentre dc = $&const.threshold
save pad ref clk q
tran 10p 8n 0 50p
let half = const.half
let diff = v(pad) - v(ref)
meas tran cq3_fall trig v(clk) val=$&half rise=7 targ v(q) val=$&half fall=1 td=6.1n
meas tran cq3_rise trig v(clk) val=$&half rise=8 targ v(q) val=$&half rise=1 td=7.1n
meas tran ck3_eighth when v(clk)=$&half rise=8
let edge3 = ck3_eighth - 20p
meas tran diff3_high find diff at=$&edge3
let overdrive_mv = diff3_high * 1000 - const.offset
let tclk_q_ps = (cq3_rise + cq3_fall + abs(cq3_rise - cq3_fall)) / 2 * 1e12
print tclk_q_ps overdrive_mv
.endc

.end
