* gmc_lpf2 output conductance at node 1, from the device parameters of the input cell
.include spice/gmc_lpf2.spice

.param vcm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

.control
op

* one side of xgin: fixed and cmc loads under their cascode, and the pair
let gds_fixed_us = 1e6 * @m.xdut.xcore.xgin.xmp2.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds_trim_us = 1e6 * @m.xdut.xcore.xgin.xmc2.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds_cascode_us = 1e6 * @m.xdut.xcore.xgin.xmpc2.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_cascode_us = 1e6 * @m.xdut.xcore.xgin.xmpc2.msky130_fd_pr__pfet_01v8_lvt[gm]
let go_load_us = (gds_fixed_us + gds_trim_us) * gds_cascode_us / (gm_cascode_us + gds_cascode_us)
let gds_pair_us = 1e6 * (@m.xdut.xcore.xgin.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcore.xgin.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds])
print gds_fixed_us gds_trim_us gds_cascode_us go_load_us gds_pair_us
.endc
.end
