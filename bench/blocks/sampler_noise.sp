sampler input noise over its integration time
.include @HEADER@
* KLU breaks .noise, so this deck sets ngspice's Sparse solver back after the header's KLU.
.option sparse
.include @CELLS@

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* FREE SAMPLER
* Clocked through 200 ohm with its next stage, as in the offset decks, 2 mV above VREF.
vck ckd 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
rck ckd clk 200
vfree_in free_in 0 {@CENTRE@ + 2m}
vfree_ref free_ref 0 @CENTRE@
xfree free_in free_ref clk q qb vdd vss sampler
xshift q clk qd vdd vss dffq

* HELD SAMPLER
* Clock high and both outputs held halfway through their integration swing, so the input pair and
* the tail carry their integration-phase currents. The held currents' difference is the output.
* The holding sources reach the outputs by their flattened names. The inputs are ideal sources,
* because any source resistance would add noise of its own.
vclock clock_on 0 {vdd}
vin in 0 dc @CENTRE@ ac 1
vref ref 0 @CENTRE@
xheld in ref clock_on held_q held_qb vdd vss sampler
vom xheld.om 0 {vdd}
vop xheld.op 0 {vdd}
hom om_current 0 vom 1
hop out om_current vop -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let vtp = 0
let supply = 0

* PMOS THRESHOLD
* Integration ends when the outputs have fallen by the threshold of the cross-coupled pMOS, which
* then starts to regenerate. It is read at reset, with the free sampler's clock low. The script puts
* the device parameter of xfree's xmp1 in place of PMOS_VTH, because the field filler takes every
* at sign for a field.
op
let const.vtp = abs(PMOS_VTH)
let const.supply = v(vdd)
let pmos_threshold_v = const.vtp
print pmos_threshold_v

* INTEGRATION
tran 1p 2.4n 0 2p
wrdata sampler_integration.txt v(clk) v(xfree.om) v(xfree.op)

* NOISE
* The held outputs sit halfway down to the end of integration.
let holding = const.supply - const.vtp / 2
alter vom dc = $&holding
alter vop dc = $&holding
noise v(out) vin dec 20 1meg 100g
setplot noise1
wrdata sampler_noise.txt inoise_spectrum
rusage all
.endc
.end
