tx write path: driver impedance, pad edges and serialiser pattern
.include ../netlist/ckdiv.spice
.include ../netlist/tx.spice

* CODE STIMULUS
* A code voltage is split into six levels through 1 kohm, so one dc sweep walks every code.
* low=1 gives the active-low levels of the pull-up gates.
.subckt codebits code b5 b4 b3 b2 b1 b0 vdd low=0
bb5 s5 0 v={v(vdd)*abs(low - floor((v(code)+0.25)/32) + 2*floor((v(code)+0.25)/64))}
bb4 s4 0 v={v(vdd)*abs(low - floor((v(code)+0.25)/16) + 2*floor((v(code)+0.25)/32))}
bb3 s3 0 v={v(vdd)*abs(low - floor((v(code)+0.25)/8) + 2*floor((v(code)+0.25)/16))}
bb2 s2 0 v={v(vdd)*abs(low - floor((v(code)+0.25)/4) + 2*floor((v(code)+0.25)/8))}
bb1 s1 0 v={v(vdd)*abs(low - floor((v(code)+0.25)/2) + 2*floor((v(code)+0.25)/4))}
bb0 s0 0 v={v(vdd)*abs(low - floor(v(code)+0.25) + 2*floor((v(code)+0.25)/2))}
r5 s5 b5 1k
r4 s4 b4 1k
r3 s3 b3 1k
r2 s2 b2 1k
r1 s1 b1 1k
r0 s0 b0 1k
.ends

vdd vdd 0 {vdd}

* IMPEDANCE
* The leg arrays alone, gates at the rails as the pre-drivers leave them. The pull-down pad
* is held at 0.4 VDD and the pull-up pad at 0.6 VDD.
vcode code 0 dc 32
xcode code c5 c4 c3 c2 c1 c0 vdd codebits
xcodeb code cb5 cb4 cb3 cb2 cb1 cb0 vdd codebits low=1
xpdz c5 c4 c3 c2 c1 c0 padz vdd 0 drvpd
vpadz padz 0 {0.4*vdd}
xpuz cb5 cb4 cb3 cb2 cb1 cb0 padu vdd 0 drvpu
vpadu padu 0 {0.6*vdd}

* CLOCK AND RESET
vck ck_src 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rck ck_src ck1g 50
vrst rst_src 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
rrst rst_src rst 200
xdiv ck1g rst ck250 ck125 vdd 0 ckdiv
cw_ck250 ck250 0 20f

* DATA
* Words change 0.45 ns after ck250 rises. Bit order d0 d1 d2 d3, one word every 4 ns:
* 0000 1000 1111 0000 0101 1010 1100 0011 0111 1110 0100 1011 1001, then 1010 0110 with oe low.
vd0 d0_src 0 pwl(0n 0 7.2n 0 7.25n {vdd} 15.2n {vdd} 15.25n 0 23.2n 0 23.25n {vdd} 31.2n {vdd} 31.25n 0 39.2n 0 39.25n {vdd} 43.2n {vdd} 43.25n 0 47.2n 0 47.25n {vdd} 59.2n {vdd} 59.25n 0)
vd1 d1_src 0 pwl(0n 0 11.2n 0 11.25n {vdd} 15.2n {vdd} 15.25n 0 19.2n 0 19.25n {vdd} 23.2n {vdd} 23.25n 0 27.2n 0 27.25n {vdd} 31.2n {vdd} 31.25n 0 35.2n 0 35.25n {vdd} 47.2n {vdd} 47.25n 0 59.2n 0 59.25n {vdd})
vd2 d2_src 0 pwl(0n 0 11.2n 0 11.25n {vdd} 15.2n {vdd} 15.25n 0 23.2n 0 23.25n {vdd} 27.2n {vdd} 27.25n 0 31.2n 0 31.25n {vdd} 43.2n {vdd} 43.25n 0 47.2n 0 47.25n {vdd} 51.2n {vdd} 51.25n 0 55.2n 0 55.25n {vdd})
vd3 d3_src 0 pwl(0n 0 11.2n 0 11.25n {vdd} 15.2n {vdd} 15.25n 0 19.2n 0 19.25n {vdd} 23.2n {vdd} 23.25n 0 31.2n 0 31.25n {vdd} 39.2n {vdd} 39.25n 0 47.2n 0 47.25n {vdd} 55.2n {vdd} 55.25n 0)
rd0 d0_src d0 200
rd1 d1_src d1 200
rd2 d2_src d2 200
rd3 d3_src d3 200
voe oe_src 0 pwl(0 {vdd} 59n {vdd} 59.05n 0)
roe oe_src oe 200

* WRITE PATH
* Codes come from the impedance sweep of the same run.
vcodepd codepd 0 dc 32
vcodepu codepu 0 dc 32
xcodepd codepd p5 p4 p3 p2 p1 p0 vdd codebits
xcodepu codepu u5 u4 u3 u2 u1 u0 vdd codebits
xtx ck1g ck250 d0 d1 d2 d3 rst oe p5 p4 p3 p2 p1 p0 u5 u4 u3 u2 u1 u0 pad vdd 0 tx

* FAR END
* Stand-ins for the pad, channel and memory termination.
cpad pad 0 200f
rterm pad vdd 60

.control
set num_threads=1

* CODE SWEEP
dc vcode 0 63 1
let supply = v(vdd)[0]
let rpd = 0.4*supply/abs(i(vpadz))
let rpu = 0.4*supply/abs(i(vpadu))
let pdc32 = rpd[32]
let puc32 = rpu[32]
echo pd_ohm_c32 = $&pdc32
echo pu_ohm_c32 = $&puc32

* interpolated codes at 40 ohm (pull-down) and 60 ohm (pull-up)
let pdcode = -1
let pdstep = -1
let pucode = -1
let reversals = 0
let index = 1
while index lt 63
  if rpd[index+1] ge rpd[index]
    let reversals = reversals + 1
  end
  if rpd[index] ge 40
    if rpd[index+1] lt 40
      let pdcode = index + (rpd[index] - 40)/(rpd[index] - rpd[index+1])
      let pdstep = 100*(rpd[index] - rpd[index+1])/40
    end
  end
  if rpu[index] ge 60
    if rpu[index+1] lt 60
      let pucode = index + (rpu[index] - 60)/(rpu[index] - rpu[index+1])
    end
  end
  let index = index + 1
end
echo pd_code_40 = $&pdcode
echo pd_step_pct = $&pdstep
echo pu_code_60 = $&pucode
echo pd_reversals = $&reversals

* nearest codes for the transient
let pdnear = floor(pdcode + 0.5)
let punear = floor(pucode + 0.5)
if pdnear lt 1
  let pdnear = 32
end
if punear lt 1
  let punear = 32
end
let pdnear_ohm = rpd[pdnear]
echo pd_ohm_used = $&pdnear_ohm
alter vcodepd dc = $&pdnear
alter vcodepu dc = $&punear

* unit leg current at the write levels
* The pull-down holds the low level and the pull-up starts every rise from it, so both are
* taken with the pad at 0.4 VDD.
let pdleg = abs(i(vpadz)[pdnear]) / pdnear * 1e3
echo pd_leg_ma = $&pdleg
set puleg_code = $&punear
let lowlevel = 0.4*supply
alter vpadu dc = $&lowlevel
alter vcode dc = $&punear
op
let puleg = abs(i(vpadu)) / $puleg_code * 1e3
echo pu_leg_ma = $&puleg

* PATTERN
tran 20p 64n

* pad levels in the middle of the 1111 and 0000 words
meas tran pad_high_v find v(pad) at=16.0n
meas tran pad_low_v find v(pad) at=20.0n
let swing = pad_high_v - pad_low_v
let level20 = pad_low_v + 0.2*swing
let level50 = pad_low_v + 0.5*swing
let level80 = pad_low_v + 0.8*swing

* edges at the start and end of the 1111 word
meas tran edge_rise trig v(pad) val=$&level20 td=12.5n rise=1 targ v(pad) val=$&level80 td=12.5n rise=1
meas tran edge_fall trig v(pad) val=$&level80 td=16.5n fall=1 targ v(pad) val=$&level20 td=16.5n fall=1
let rise_ps = edge_rise*1e12
let fall_ps = edge_fall*1e12
echo t_rise_ps = $&rise_ps
echo t_fall_ps = $&fall_ps

* serialiser latency
* Word 1 is loaded at 9.5 ns, and its first bit is the first high at the pad.
meas tran first_high when v(pad)=$&level50 rise=1
let delay = first_high - 9.5e-9
let delay_ps = delay*1e12
echo ser_delay_ps = $&delay_ps

* bits sampled at their centres, words 0 to 12
compose expected values 0 0 0 0 1 0 0 0 1 1 1 1 0 0 0 0 0 1 0 1 1 0 1 0 1 1 0 0 0 0 1 1 0 1 1 1 1 1 1 0 0 1 0 0 1 0 1 1 1 0 0 1
let errors = 0
let last = length(time) - 1
let bit = 0
while bit lt 52
  let at = 6e-9 + bit*1e-9 + delay
  let low = 0
  let high = last
  while high - low gt 1
    let middle = floor((low + high)/2)
    if time[middle] lt at
      let low = middle
    else
      let high = middle
    end
  end
  let seen = v(pad)[high] gt level50
  if seen ne expected[bit]
    let errors = errors + 1
  end
  let bit = bit + 1
end
* A bit out of its design UI counts every bit as wrong.
if delay lt 0
  let errors = 52
end
if delay gt 1e-9
  let errors = 52
end
echo ser_errors = $&errors

* pad with oe low
* The pad must stay at VDD while the data still toggles.
meas tran oe_off_min min v(pad) from=60n to=64n
let hiz_drop = v(vdd)[0] - oe_off_min
let hiz_drop_mv = hiz_drop*1e3
echo pad_oe_off_drop_mv = $&hiz_drop_mv
.endc
.end
