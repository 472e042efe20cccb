* gmc_lpf2 HD3 and gain with gm_cell drawn, the other leaves from their schematics
.include spice/gmc_lpf2.spice
.include build/xschem/cgm_bias.spice
.include build/xschem/cmfb_amp.spice
.include build/xschem/sf_buffer.spice
.include build/xschem/wake_hold.spice

.param vcm=0.9 vamp=0.05

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)

* 1 kohm differential source, 1 pF ADC sampler per side
vsp sp 0 dc {vcm} sin({vcm} {vamp} 1meg 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {-vamp} 1meg 0 0 0)
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

* floor below -100 dBc
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

.control
save outp outn sp sn xdut.xcore.n1p xdut.xcore.n1n xdut.xcore.n2p xdut.xcore.n2n
save xdut.xcore.xgin.tail_p xdut.xcore.xgin.tail_n xdut.xcore.xgq.tail_p xdut.xcore.xgq.tail_n
save xdut.xcore.xgin.tail xdut.xcore.xgq.tail
tran 0.5n 10u 0 0.5n

* node levels only, so the deck runs unchanged on the extracted cell
let outcm = (v(outp) + v(outn)) / 2 * 1000
let n2cm = (v(xdut.xcore.n2p) + v(xdut.xcore.n2n)) / 2 * 1000
let n1cm = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2 * 1000
let tail_in = (v(xdut.xcore.xgin.tail_p) + v(xdut.xcore.xgin.tail_n)) / 2 * 1000
let tail_q = (v(xdut.xcore.xgq.tail_p) + v(xdut.xcore.xgq.tail_n)) / 2 * 1000
meas tran outcm_mv avg outcm from=9u to=10u
meas tran n1cm_mv avg n1cm from=9u to=10u
meas tran n2cm_mv avg n2cm from=9u to=10u
meas tran tail_in_mv avg tail_in from=9u to=10u
meas tran tail_q_mv avg tail_q from=9u to=10u
let shared_tail_in = v(xdut.xcore.xgin.tail) * 1000
let shared_tail_q = v(xdut.xcore.xgq.tail) * 1000
meas tran shared_tail_in_mv avg shared_tail_in from=9u to=10u
meas tran shared_tail_q_mv avg shared_tail_q from=9u to=10u

linearize outp outn sp sn
let vout = v(outp) - v(outn)
let vsource = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vout vsource
.endc
.end
