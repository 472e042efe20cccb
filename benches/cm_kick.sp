* gmc_lpf2 common-mode kicks: equal current pulses into both sides of node 1, then of node 2
.include spice/gmc_lpf2.spice

.param vcm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* zero differential input from a 1 kohm differential source
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

* Kick waveforms in uA per side, 10 ns wide, one every 4 us: node 1 by about 30 and 300 mV of CM,
* then node 2 by about 30 and 300 mV (C1 about 4.7 pF and C2 about 2.3 pF per side).
vk1 k1 0 pwl(0 0 2u 0 2.002u 14 2.012u 14 2.014u 0 6u 0 6.002u 140 6.012u 140 6.014u 0)
vk2 k2 0 pwl(0 0 10u 0 10.002u 7 10.012u 7 10.014u 0 14u 0 14.002u 70 14.012u 70 14.014u 0)
bk1p 0 xdut.xcore.n1p i = v(k1) * 1u
bk1n 0 xdut.xcore.n1n i = v(k1) * 1u
bk2p 0 xdut.xcore.n2p i = v(k2) * 1u
bk2n 0 xdut.xcore.n2n i = v(k2) * 1u

.options reltol=1e-4

.control
save k1 k2 outp outn xdut.xcore.rdy xdut.xcore.n1p xdut.xcore.n1n xdut.xcore.n2p xdut.xcore.n2n
tran 1n 18u 0 5n
let rdy = v(xdut.xcore.rdy)
let kick_n1 = v(k1)
let kick_n2 = v(k2)
let cm_out = (v(outp) + v(outn)) / 2
let cm_n1 = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2
let cm_n2 = (v(xdut.xcore.n2p) + v(xdut.xcore.n2n)) / 2
set wr_singlescale
set wr_vecnames
wrdata cm_kick.txt kick_n1 kick_n2 cm_out cm_n1 cm_n2 rdy
.endc
.end
