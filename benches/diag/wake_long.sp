* Long wake (diagnostic): the filter woken from PD with its inputs at 0.9 V and no tone, run for
* 60 us, so that a slow or oscillating common-mode state after the wake shows in the output CM.
.include spice/gmc_lpf2.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2

.control
tran 2n 60u
let outcm = (v(outp) + v(outn)) / 2
let n1cm = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2
meas tran outcm_5us find outcm at=5u
meas tran outcm_min min outcm from=5u to=60u
meas tran outcm_max max outcm from=5u to=60u
meas tran n1cm_min min n1cm from=5u to=60u
meas tran n1cm_max max n1cm from=5u to=60u
.endc
.end
