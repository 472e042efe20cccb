* gmc_lpf2 wake-up from PD against a reference held awake
.include spice/gmc_lpf2.spice

.param vcm=0.9 vamp=0.05 tfall=0.5u

vdd vdd 0 {vdd}
vss vss 0 0

* PD falls at tfall with a 1 ns edge on the waking copy; the reference copy never sleeps
vpd pd 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0)
vpdref pdref 0 0

* same tone and phase into both copies, each through its own 1 kohm differential source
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

.options reltol=1e-4

.control
save pd outp outn routp routn sp sn inp inn xwake.xcore.rdy xwake.xcore.n1p xwake.xcore.n1n xwake.xcore.n2p
+ xwake.xcore.n2n xref.xcore.n1p xref.xcore.n1n xref.xcore.n2p xref.xcore.n2n xwake.xcore.vref xref.xcore.vref
+ xwake.cmc1 xref.cmc1 xwake.cmc2 xref.cmc2
tran 1n 7u 0 2n
linearize pd outp outn routp routn sp sn inp inn xwake.xcore.rdy xwake.xcore.n1p xwake.xcore.n1n xwake.xcore.n2p
+ xwake.xcore.n2n xref.xcore.n1p xref.xcore.n1n xref.xcore.n2p xref.xcore.n2n xwake.xcore.vref xref.xcore.vref
+ xwake.cmc1 xref.cmc1 xwake.cmc2 xref.cmc2
let vd_wake = v(outp) - v(outn)
let vd_ref = v(routp) - v(routn)
let cm_wake = (v(outp) + v(outn)) / 2
let cm_ref = (v(routp) + v(routn)) / 2
let vsource = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let rdy = v(xwake.xcore.rdy)
let n1cm = (v(xwake.xcore.n1p) + v(xwake.xcore.n1n)) / 2
let n2cm = (v(xwake.xcore.n2p) + v(xwake.xcore.n2n)) / 2

* settled levels from the copy that never sleeps, and the input CM current of the waking copy
let n1cm_ref = (v(xref.xcore.n1p) + v(xref.xcore.n1n)) / 2
let n2cm_ref = (v(xref.xcore.n2p) + v(xref.xcore.n2n)) / 2
let vref = v(xwake.xcore.vref)
let vref_ref = v(xref.xcore.vref)
let cmc1 = v(xwake.cmc1)
let cmc1_ref = v(xref.cmc1)
let cmc2 = v(xwake.cmc2)
let cmc2_ref = v(xref.cmc2)
let iin = (v(sp) - v(inp) + v(sn) - v(inn)) / 500
wrdata wake.txt pd vd_wake vd_ref cm_wake cm_ref vsource rdy n1cm n2cm iin vref vref_ref n1cm_ref n2cm_ref
+ cmc1 cmc1_ref cmc2 cmc2_ref
.endc
.end
