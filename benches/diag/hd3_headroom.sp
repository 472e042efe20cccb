* gmc_lpf2 headroom over the HD3 tone, least Vds - Vdsat of every gm_cell tail, load and cascode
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
save @m.xdut.xcore.xbuf.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbuf.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xbuf.xm12.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbuf.xm12.msky130_fd_pr__nfet_01v8[vdsat]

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

* buffer sinks
let margins = vector(2)
let index = 0
foreach dev xm4 xm12
  let margin = @m.xdut.xcore.xbuf.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbuf.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran least min margin from=2u to=10u
  let margins[index] = 1000 * least
  unlet least
  let index = index + 1
end
let buffer_sink_margin_mv = vecmin(margins)

* tail Vdsat of the input cell
meas tran tail_vdsat avg @m.xdut.xcore.xgin.xmt1.msky130_fd_pr__nfet_01v8[vdsat] from=9u to=10u
let tail_vdsat_mv = 1000 * tail_vdsat

print tail_vdsat_mv
print gm_tail_margin_mv gm_load_margin_mv gm_trim_margin_mv gm_cascode_margin_mv buffer_sink_margin_mv
.endc
.end
