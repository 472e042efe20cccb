* gmc_lpf2 two-tone intermodulation, 1.9 and 2.1 MHz, 100 mVpp differential each
* The model bench puts the model on the DUT line and adds the corner ahead of this deck.

.param vcm=0.9 vamp=0.025

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)

* the two tones in series on each side
vsp1 sp1 0 dc {vcm} sin({vcm} {vamp} 1.9meg 0 0 0)
vsp2 sp sp1 dc 0 sin(0 {vamp} 2.1meg 0 0 0)
vsn1 sn1 0 dc {vcm} sin({vcm} {-vamp} 1.9meg 0 0 0)
vsn2 sn sn1 dc 0 sin(0 {-vamp} 2.1meg 0 0 0)
rsp sp inp 500
rsn sn inn 500
DUT dut inp inn outp outn pd vdd vss
clp outp 0 1p
cln outn 0 1p

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

.control
save outp outn inp inn
tran 0.5n 25u 0 0.5n
linearize outp outn inp inn
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt vout vin
.endc
.end
