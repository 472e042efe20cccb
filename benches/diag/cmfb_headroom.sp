* cmfb_amp headroom over the 1 MHz tone: least Vds - Vdsat of its tails, sources, cascodes and mirror
.include spice/gmc_lpf2.spice

.param vcm=0.9 vamp=0.05

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)

vsp sp 0 dc {vcm} sin({vcm} {vamp} 1meg 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {-vamp} 1meg 0 0 0)
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

.options method=gear

.control
save @m.xdut.xcore.xcm1.xmta.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm1.xmtb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm1.xmpx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm1.xmpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm1.xmpy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm1.xmpy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm1.xmpxb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm1.xmpxb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm1.xmpyb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm1.xmpyb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm1.xmcx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm1.xmcx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm1.xmcy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm1.xmcy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm1.xmncx.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm1.xmncx.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm1.xmncy.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm1.xmncy.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm1.xmnbx.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm1.xmnbx.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm1.xmnby.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm1.xmnby.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm2.xmta.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm2.xmta.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm2.xmtb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm2.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm2.xmpx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm2.xmpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm2.xmpy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm2.xmpy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm2.xmpxb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm2.xmpxb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm2.xmpyb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm2.xmpyb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm2.xmcx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm2.xmcx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm2.xmcy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcm2.xmcy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcm2.xmncx.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm2.xmncx.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm2.xmncy.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm2.xmncy.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm2.xmnbx.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm2.xmnbx.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcm2.xmnby.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcm2.xmnby.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5n 10u 0 0.5n

* PMOS vds and vdsat come out as magnitudes here, like the NMOS ones

* xcm1
let margin = @m.xdut.xcore.xcm1.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm1_xmta min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm1.xmtb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm1_xmtb min margin from=2u to=10u
let cm1_tail_mv = 1000 * min(cm1_xmta, cm1_xmtb)
let margin = @m.xdut.xcore.xcm1.xmpx.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm1.xmpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm1_xmpx min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm1.xmpy.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm1.xmpy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm1_xmpy min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm1.xmpxb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm1.xmpxb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm1_xmpxb min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm1.xmpyb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm1.xmpyb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm1_xmpyb min margin from=2u to=10u
let cm1_source_mv = 1000 * min(min(cm1_xmpx, cm1_xmpy), min(cm1_xmpxb, cm1_xmpyb))
let margin = @m.xdut.xcore.xcm1.xmcx.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm1.xmcx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm1_xmcx min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm1.xmcy.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm1.xmcy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm1_xmcy min margin from=2u to=10u
let cm1_pcasc_mv = 1000 * min(cm1_xmcx, cm1_xmcy)
let margin = @m.xdut.xcore.xcm1.xmncx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm1.xmncx.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm1_xmncx min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm1.xmncy.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm1.xmncy.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm1_xmncy min margin from=2u to=10u
let cm1_ncasc_mv = 1000 * min(cm1_xmncx, cm1_xmncy)
let margin = @m.xdut.xcore.xcm1.xmnbx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm1.xmnbx.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm1_xmnbx min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm1.xmnby.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm1.xmnby.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm1_xmnby min margin from=2u to=10u
let cm1_mirror_mv = 1000 * min(cm1_xmnbx, cm1_xmnby)
print cm1_tail_mv cm1_source_mv cm1_pcasc_mv cm1_ncasc_mv cm1_mirror_mv

* xcm2
let margin = @m.xdut.xcore.xcm2.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm2.xmta.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm2_xmta min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm2.xmtb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm2.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm2_xmtb min margin from=2u to=10u
let cm2_tail_mv = 1000 * min(cm2_xmta, cm2_xmtb)
let margin = @m.xdut.xcore.xcm2.xmpx.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm2.xmpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm2_xmpx min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm2.xmpy.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm2.xmpy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm2_xmpy min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm2.xmpxb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm2.xmpxb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm2_xmpxb min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm2.xmpyb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm2.xmpyb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm2_xmpyb min margin from=2u to=10u
let cm2_source_mv = 1000 * min(min(cm2_xmpx, cm2_xmpy), min(cm2_xmpxb, cm2_xmpyb))
let margin = @m.xdut.xcore.xcm2.xmcx.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm2.xmcx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm2_xmcx min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm2.xmcy.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcm2.xmcy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cm2_xmcy min margin from=2u to=10u
let cm2_pcasc_mv = 1000 * min(cm2_xmcx, cm2_xmcy)
let margin = @m.xdut.xcore.xcm2.xmncx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm2.xmncx.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm2_xmncx min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm2.xmncy.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm2.xmncy.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm2_xmncy min margin from=2u to=10u
let cm2_ncasc_mv = 1000 * min(cm2_xmncx, cm2_xmncy)
let margin = @m.xdut.xcore.xcm2.xmnbx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm2.xmnbx.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm2_xmnbx min margin from=2u to=10u
let margin = @m.xdut.xcore.xcm2.xmnby.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcm2.xmnby.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cm2_xmnby min margin from=2u to=10u
let cm2_mirror_mv = 1000 * min(cm2_xmnbx, cm2_xmnby)
print cm2_tail_mv cm2_source_mv cm2_pcasc_mv cm2_ncasc_mv cm2_mirror_mv
.endc
.end
