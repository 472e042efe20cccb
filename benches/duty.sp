* gmc_lpf2 duty-cycled wakes against a reference held awake: a first wake, then sleeps of 100 ns,
* 1 us, 3 us and 10 us, each followed by 6.5 us awake
.include spice/gmc_lpf2.spice

.param vcm=0.9 vamp=0.05

vdd vdd 0 {vdd}
vss vss 0 0

* PD edges of 1 ns on the sleeping copy; the reference copy never sleeps
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0
+ 7.0u 0 7.001u {vdd} 7.1u {vdd} 7.101u 0
+ 13.6u 0 13.601u {vdd} 14.6u {vdd} 14.601u 0
+ 21.1u 0 21.101u {vdd} 24.1u {vdd} 24.101u 0
+ 30.6u 0 30.601u {vdd} 40.6u {vdd} 40.601u 0)
vpdref pdref 0 0

* the tone stays on through every sleep
vsp sp 0 dc {vcm} sin({vcm} {vamp} 1meg 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {-vamp} 1meg 0 0 0)
rsp sp inp 500
rsn sn inn 500
rrsp sp rinp 500
rrsn sn rinn 500

xwake inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p
xref rinp rinn routp routn pdref vdd vss gmc_lpf2
crp routp 0 1p
crn routn 0 1p

.control
save pd outp outn routp routn sp sn
tran 1n 47.1u 0 2n
linearize pd outp outn routp routn sp sn
let vd_wake = v(outp) - v(outn)
let vd_ref = v(routp) - v(routn)
let cm_wake = (v(outp) + v(outn)) / 2
let cm_ref = (v(routp) + v(routn)) / 2
let vsource = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
let pd = v(pd)
wrdata duty.txt pd vd_wake vd_ref cm_wake cm_ref vsource
.endc
.end
