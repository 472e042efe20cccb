* gmc_lpf2 headroom over the HD3 tone (least Vds - Vdsat of every gm_cell tail, load and cascode) and the pair at rest
.include spice/gmc_lpf2.spice

.param vcm=0.9 vamp=0.05

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)

* same drive, load and settings as the hd3 bench
vsp sp 0 dc {vcm} sin({vcm} {vamp} 1meg 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {-vamp} 1meg 0 0 0)
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

.control
set cells = ( xgin xgfb xgint xgq )
set tails = ( xmt1 xmt2 xmt3 xmt4 )
set loads = ( xmp1 xmp2 )
set trims = ( xmc1 xmc2 )
set cascodes = ( xmpc1 xmpc2 )

* device vectors
save outp outn
foreach cell $cells
  foreach dev $tails
    save @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach dev $loads $trims $cascodes
    save @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
end
save @m.xdut.xcore.xbuf.xm2.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xcore.xbuf.xm2.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xdut.xcore.xbuf.xm10.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xcore.xbuf.xm10.msky130_fd_pr__nfet_03v3_nvt[vdsat]

tran 0.5n 10u 0 0.5n

* Each minimum is taken over the analysed periods and copied out at once. The measure's name is
* dropped after every copy, so a failed measure voids the run instead of repeating an old value.

* tails
let margins = vector(16)
let index = 0
foreach cell $cells
  let first = index
  foreach dev $tails
    let margin = @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran least min margin from=2u to=10u
    let margins[index] = 1000 * least
    unlet least
    let index = index + 1
  end
  let {$cell}_tail_mv = vecmin(margins[first,index - 1])
end
print xgin_tail_mv xgfb_tail_mv xgint_tail_mv xgq_tail_mv
let gm_tail_margin_mv = vecmin(margins)

* loads
let margins = vector(8)
let index = 0
foreach cell $cells
  let first = index
  foreach dev $loads
    let margin = @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    meas tran least min margin from=2u to=10u
    let margins[index] = 1000 * least
    unlet least
    let index = index + 1
  end
  let {$cell}_load_mv = vecmin(margins[first,index - 1])
end
print xgin_load_mv xgfb_load_mv xgint_load_mv xgq_load_mv
let gm_load_margin_mv = vecmin(margins)

* trims
let margins = vector(8)
let index = 0
foreach cell $cells
  let first = index
  foreach dev $trims
    let margin = @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    meas tran least min margin from=2u to=10u
    let margins[index] = 1000 * least
    unlet least
    let index = index + 1
  end
  let {$cell}_trim_mv = vecmin(margins[first,index - 1])
end
print xgin_trim_mv xgfb_trim_mv xgint_trim_mv xgq_trim_mv
let gm_trim_margin_mv = vecmin(margins)

* cascodes
let margins = vector(8)
let index = 0
foreach cell $cells
  let first = index
  foreach dev $cascodes
    let margin = @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    meas tran least min margin from=2u to=10u
    let margins[index] = 1000 * least
    unlet least
    let index = index + 1
  end
  let {$cell}_cascode_mv = vecmin(margins[first,index - 1])
end
print xgin_cascode_mv xgfb_cascode_mv xgint_cascode_mv xgq_cascode_mv
let gm_cascode_margin_mv = vecmin(margins)

* buffer followers; the sinks are resistors
let margins = vector(2)
let index = 0
foreach dev xm2 xm10
  let margin = @m.xdut.xcore.xbuf.{$dev}.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xcore.xbuf.{$dev}.msky130_fd_pr__nfet_03v3_nvt[vdsat]
  meas tran least min margin from=2u to=10u
  let margins[index] = 1000 * least
  unlet least
  let index = index + 1
end
let buffer_follower_margin_mv = vecmin(margins)

* tail Vdsat of the input cell
meas tran tail_vdsat avg @m.xdut.xcore.xgin.xmt1.msky130_fd_pr__nfet_01v8[vdsat] from=9u to=10u
let tail_vdsat_mv = 1000 * tail_vdsat

print tail_vdsat_mv
print gm_tail_margin_mv gm_load_margin_mv gm_trim_margin_mv gm_cascode_margin_mv buffer_follower_margin_mv

* pair at rest
alterparam vamp=0
reset
save none
foreach cell $cells
  foreach dev xm1a xm1b xm2a xm2b
    save @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
    save @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcore.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vth]
  end
  save xdut.xcore.{$cell}.tail_p xdut.xcore.{$cell}.tail xdut.xcore.{$cell}.tail_n
end
save @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 1n 3u 0 1n

* gm of one side's two devices times its half of the degeneration, read as V / I across it
let gmrs = vector(8)
let index = 0
foreach cell $cells
  let gm_p = @m.xdut.xcore.{$cell}.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.{$cell}.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_n = @m.xdut.xcore.{$cell}.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.{$cell}.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id_p = @m.xdut.xcore.{$cell}.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.{$cell}.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
  let id_n = @m.xdut.xcore.{$cell}.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.{$cell}.xm2b.msky130_fd_pr__nfet_01v8_lvt[id]
  let rs_p = (v(xdut.xcore.{$cell}.tail_p) - v(xdut.xcore.{$cell}.tail)) / id_p
  let rs_n = (v(xdut.xcore.{$cell}.tail_n) - v(xdut.xcore.{$cell}.tail)) / id_n
  let vov = @m.xdut.xcore.{$cell}.xm1a.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.{$cell}.xm1a.msky130_fd_pr__nfet_01v8_lvt[vth]
  let gmrs_p = gm_p * rs_p
  let gmrs_n = gm_n * rs_n
  let ipair = 0.5 * (id_p + id_n)
  meas tran {$cell}_gmrs_p avg gmrs_p from=2.5u to=3u
  meas tran {$cell}_gmrs_n avg gmrs_n from=2.5u to=3u
  meas tran {$cell}_vov avg vov from=2.5u to=3u
  meas tran {$cell}_ipair avg ipair from=2.5u to=3u
  let {$cell}_vov_mv = 1000 * {$cell}_vov
  let {$cell}_ipair_ua = 1e6 * {$cell}_ipair
  let gmrs[index] = {$cell}_gmrs_p
  let gmrs[index + 1] = {$cell}_gmrs_n
  let index = index + 2
  print {$cell}_gmrs_p {$cell}_gmrs_n {$cell}_vov_mv {$cell}_ipair_ua
end
let gmrs_min = vecmin(gmrs)
print gmrs_min

* the reference device, against which the pair is mirrored
meas tran ref_id avg @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] from=2.5u to=3u
meas tran ref_gm avg @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] from=2.5u to=3u
let ref_vov = @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ref_vov_rest avg ref_vov from=2.5u to=3u
let ref_id_ua = 1e6 * ref_id
let ref_vov_mv = 1000 * ref_vov_rest
let pair_over_ref = xgin_ipair_ua / ref_id_ua
let ref_gm_over_id = ref_gm / ref_id
print ref_id_ua ref_vov_mv pair_over_ref ref_gm_over_id
.endc
.end
