* Wake trace (diagnostic): the output CM, node 2's CM, cmc2, cmc1, vbn and vbp through the first
* 2 us after PD falls, with the inputs at 0.9 V and no tone
.include spice/gmc_lpf2.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

.control
tran 1n 2.5u
let outcm = (v(outp) + v(outn)) / 2
let n2cm = (v(xdut.xcore.n2p) + v(xdut.xcore.n2n)) / 2
let n1cm = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2
meas tran outcm_peak max outcm from=0.5u to=2.5u
meas tran t_outcm_peak when outcm=outcm_peak
let vbn = v(xdut.xcore.vbn)
let vbp = v(xdut.xcore.vbp)
let cmc2 = v(xdut.cmc2)
let cmc1 = v(xdut.cmc1)
set wr_singlescale
set wr_vecnames
wrdata wake_trace.txt outcm n2cm n1cm cmc2 cmc1 vbn vbp
.endc
.end
