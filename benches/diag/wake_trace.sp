* Wake trace (diagnostic): the output CM, both node CMs, cmc2, cmc1, the bias lines, vref, the hold levels, rdy
* and the watchdog ramp through a wake from a long PD and a wake after a 100 ns PD pulse at 6.5 us,
* with the inputs at 0.9 V and no tone
.include spice/gmc_lpf2.spice

vdd vdd 0 {vdd}
vss vss 0 0
.param tsleep=100n
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 6.5u 0 6.501u {vdd} {6.5u+tsleep} {vdd} {6.501u+tsleep} 0)
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

.control
tran 1n 10u
let outcm = (v(outp) + v(outn)) / 2
let n2cm = (v(xdut.xcore.n2p) + v(xdut.xcore.n2n)) / 2
let n1cm = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2
meas tran outcm_peak max outcm from=0.5u to=6.5u
meas tran outcm_peak2 max outcm from=6.6u to=10u
meas tran t_rdy when v(xdut.xcore.rdy)={vdd/2} rise=1
let vbn = v(xdut.xcore.vbn)
let vbp = v(xdut.xcore.vbp)
let cmc2 = v(xdut.cmc2)
let cmc1 = v(xdut.cmc1)
let vref = v(xdut.xcore.vref)
let vcopy = v(xdut.xcore.vcopy)
let vnode2 = v(xdut.xcore.vnode2)
let vhold1 = v(xdut.xcore.xhold.vh1)
let vhold2 = v(xdut.xcore.xhold.vh2)
let rdy = v(xdut.xcore.rdy)
let ramp = v(xdut.xcore.xbias.ramp_wd)
let sense = v(xdut.xcore.xbias.sense)
meas tran n1_at_rdy find n1cm at=t_rdy
meas tran n2_at_rdy find n2cm at=t_rdy
meas tran out_at_rdy find outcm at=t_rdy
meas tran cmc2_at_rdy find cmc2 at=t_rdy
meas tran cmc1_at_rdy find cmc1 at=t_rdy
meas tran vref_min min vref from=0.5u to=10u
set wr_singlescale
set wr_vecnames
wrdata wake_trace.txt outcm n2cm n1cm cmc2 cmc1 vbn vbp vref rdy ramp sense vcopy vnode2 vhold1 vhold2
.endc
.end
