* gmc_lpf2 bias start-up after PD falls and after a supply ramp
.include spice/gmc_lpf2.spice

.param vcm=0.9 tfall=0.5u tramp=20u

vdd vdd 0 {vdd}
vss vss 0 0
vsp sp 0 {vcm}
vsn sn 0 {vcm}

* The reference is read as the supply current of the bias cell, through a 0 V source into vdd_bias.
* That current is the sum of the reference's own branches, so it needs no device inside the cell.

* live copy: PD low, guided into the live state by the nodesets below
vpdlive pdlive 0 0
vblive vdd lvddb 0
xlive vdd vss linp linn loutp loutn pdlive lcmc1 lcmc1 lcmc2 lcmc2 lvddb gmc_lpf2_core
rlp sp linp 500
rln sn linn 500
clp1 loutp 0 1p
cln1 loutn 0 1p
.nodeset v(xlive.vbn)=0.69 v(xlive.vbp)={vdd-0.67} v(xlive.xbias.loop_p)={vdd-0.7}
+ v(xlive.xbias.pcas)={vdd-0.9} v(xlive.xbias.loop_n)=0.63 v(xlive.xbias.ncas)=0.85

* PD falls at tfall with a 1 ns edge
vpd pd 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0)
vbpd vdd pvddb 0
xpd vdd vss pinp pinn poutp poutn pd pcmc1 pcmc1 pcmc2 pcmc2 pvddb gmc_lpf2_core
rpp sp pinp 500
rpn sn pinn 500
clp2 poutp 0 1p
cln2 poutn 0 1p

* supply ramps from 0 in tramp with PD low
vddramp vddr 0 pwl(0 0 {tramp} {vdd})
vpdr pdr 0 0
vbramp vddr rvddb 0
xramp vddr vss rinp rinn routp routn pdr rcmc1 rcmc1 rcmc2 rcmc2 rvddb gmc_lpf2_core
rrp sp rinp 500
rrn sn rinn 500
clp3 routp 0 1p
cln3 routn 0 1p

* trapezoidal integration drifts the body currents of the kit devices
.options method=gear

.control
save pd vddr xpd.rdy xramp.rdy i(vblive) i(vbpd) i(vbramp)
op
let iref_op = i(vblive)
tran 2n 23u 0 10n
let iref_pd = i(vbpd)
let iref_ramp = i(vbramp)
let iref_live = vector(length(time)) * 0 + op1.iref_op
let pd = v(pd)
let vdd_ramp = v(vddr)
let rdy_pd = v(xpd.rdy)
let rdy_ramp = v(xramp.rdy)
set wr_singlescale
set wr_vecnames
wrdata startup.txt pd iref_pd iref_ramp iref_live vdd_ramp rdy_pd rdy_ramp
.endc
.end
