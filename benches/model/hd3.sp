* gmc_lpf2 HD3 and gain, 1 MHz, 200 mVpp differential, as the hd3 row bench
* The model bench puts the transistors or the model on the DUT line and adds the corner ahead of this deck.

.param vcm=0.9 vamp=0.05

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)

vsp sp 0 dc {vcm} sin({vcm} {vamp} 1meg 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {-vamp} 1meg 0 0 0)
rsp sp inp 500
rsn sn inn 500
DUT dut inp inn outp outn pd vdd vss
clp outp 0 1p
cln outn 0 1p

* floor below -100 dBc
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

.control
save outp outn sp sn inp inn
tran 0.5n 10u 0 0.5n
linearize outp outn sp sn inp inn
let vout = v(outp) - v(outn)
let vsource = v(sp) - v(sn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vout vsource vin
.endc
.end
