* gm_cell DC transfer and Gm, outputs held at 0.9 V, biased by cgm_bias
.param vcm=0.9 vout=0.9

vdd vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
vss vss 0 0
vpd pd 0 0

xbias vdd vss pd pdb vbn vbp rdy rdyb vdd cgm_bias

* differential input ramp around the common mode, slow enough to be static, then a common-mode ramp
* of +-50 mV with no difference
vdiff diff 0 pwl(0 -0.3 3u -0.3 23u 0.3 25u 0)
vcmin cmin 0 pwl(0 0 27u 0 28u -0.05 29u -0.05 39u 0.05)
binp inp 0 v = {vcm} + v(cmin) + v(diff) / 2
binn inn 0 v = {vcm} + v(cmin) - v(diff) / 2

* cmc sits at vbp, which gives the trim devices their share of the tail current
xdut vdd_cell vss inp inn outp outn vbp vbp vbn gm_cell
vop outp 0 {vout}
von outn 0 {vout}

.options method=gear reltol=1e-5

.control
save diff cmin i(vop) i(von) i(vcell)
tran 5n 39u 0 5n

* current out of each output into its holding source
let idiff = i(vop) - i(von)
let icm = (i(vop) + i(von)) / 2

meas tran id_minus find idiff when v(diff)=-0.01
meas tran id_plus find idiff when v(diff)=0.01
meas tran id_low find idiff when v(diff)=-0.1
meas tran id_high find idiff when v(diff)=0.1
meas tran id_end find idiff at=23u
meas tran icm_zero find icm when v(diff)=0
meas tran icell find i(vcell) when v(diff)=0
meas tran icm_low find icm when v(cmin)=-0.04
meas tran icm_high find icm when v(cmin)=0.04

let gm_us = 1e6 * (id_plus - id_minus) / 0.02
let idiff_100mv_ua = 1e6 * id_high
let idiff_minus_100mv_ua = 1e6 * id_low
let idiff_300mv_ua = 1e6 * id_end
let gm_drop_100mv_pct = 100 * ((id_high - id_low) / 0.2 / (gm_us * 1e-6) - 1)
let icm_ua = 1e6 * icm_zero
let idd_cell_ua = -1e6 * icell

* Common-mode output resistance of the tail, from the sources: the input common mode over the
* change of the tail current (both outputs together)
let rcm_tail_kohm = 1e-3 * 0.08 / (2 * (icm_low - icm_high))
print gm_us idiff_100mv_ua idiff_minus_100mv_ua idiff_300mv_ua gm_drop_100mv_pct icm_ua idd_cell_ua rcm_tail_kohm

set wr_singlescale
set wr_vecnames
wrdata gm_cell_dc.txt diff idiff
.endc
.end
