* Trace of the phase rise in the opened CM loops (diagnostic, schematic): each loop's return ratio
* by double injection, as in benches/cmfb_loop.sp, first as it is and then with one net held to AC
* ground by a 1 F capacitor, which leaves the operating point alone. A phase_peak above phase0 is
* the rise; the hold that takes it away lies on its path. Nets inside the core are reached by
* their flattened names.
.include spice/gmc_lpf2.spice

.param vcm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 500
rsn sn inn 500
xdut vdd vss inp inn outp outn pd cmc1a cmc1l cmc2a cmc2l vdd gmc_lpf2_core
clp outp 0 1p
cln outn 0 1p

* the holds, 1e-18 F until a case sets one to 1 F
chbp xdut.vbp 0 1e-18
chbn xdut.vbn 0 1e-18
chc2 cmc2a 0 1e-18
chc1 cmc1a 0 1e-18

* common-mode kick into node 1 for the case with both amplifiers frozen, 1 uA for 50 ns a side
ikickp 0 xdut.n1p dc 0 pulse(0 1u 1u 1n 1n 50n)
ikickn 0 xdut.n1n dc 0 pulse(0 1u 1u 1n 1n 50n)

vinj1 cmc1l cmc1a dc 0 ac 0
iinj1 0 cmc1a dc 0 ac 0
vinj2 cmc2l cmc2a dc 0 ac 0
iinj2 0 cmc2a dc 0 ac 0

.control
op

* node-1 loop, nothing held
alter vinj1 acmag = 1
ac dec 20 0.01 1g
let tv = -v(cmc1a) / v(cmc1l)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 0.01 1g
let tv = ac1.tv
let ii = -i(vinj1)
let ti = (1 - ii) / ii
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac int_none_dc_gain_db find mag at=0.01
meas ac int_none_phase0 find ph at=0.01
meas ac int_none_phase_peak max ph
meas ac int_none_fc when mag=0 fall=1
meas ac int_none_phase_fc find ph at=int_none_fc
alter iinj1 acmag = 0

* node-1 loop, vbp held by 1 F
alter chbp c=1
alter vinj1 acmag = 1
ac dec 20 0.01 1g
let tv = -v(cmc1a) / v(cmc1l)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 0.01 1g
let tv = ac3.tv
let ii = -i(vinj1)
let ti = (1 - ii) / ii
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac int_vbp_dc_gain_db find mag at=0.01
meas ac int_vbp_phase0 find ph at=0.01
meas ac int_vbp_phase_peak max ph
meas ac int_vbp_fc when mag=0 fall=1
meas ac int_vbp_phase_fc find ph at=int_vbp_fc
alter iinj1 acmag = 0
alter chbp c=1e-18

* node-1 loop, vbn held by 1 F
alter chbn c=1
alter vinj1 acmag = 1
ac dec 20 0.01 1g
let tv = -v(cmc1a) / v(cmc1l)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 0.01 1g
let tv = ac5.tv
let ii = -i(vinj1)
let ti = (1 - ii) / ii
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac int_vbn_dc_gain_db find mag at=0.01
meas ac int_vbn_phase0 find ph at=0.01
meas ac int_vbn_phase_peak max ph
meas ac int_vbn_fc when mag=0 fall=1
meas ac int_vbn_phase_fc find ph at=int_vbn_fc
alter iinj1 acmag = 0
alter chbn c=1e-18

* node-1 loop with the output loop opened: cmc2 held by 1 F
alter chc2 c=1e-6
alter vinj1 acmag = 1
ac dec 20 0.01 1g
let tv = -v(cmc1a) / v(cmc1l)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 0.01 1g
let tv = ac7.tv
let ii = -i(vinj1)
let ti = (1 - ii) / ii
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac int_out_open_dc_gain_db find mag at=0.01
meas ac int_out_open_phase0 find ph at=0.01
meas ac int_out_open_phase_peak max ph
meas ac int_out_open_fc when mag=0 fall=1
meas ac int_out_open_phase_fc find ph at=int_out_open_fc

* With both amplifiers frozen the node-1 CM has a right-half-plane pole, and the phase of the opened
* node-1 loop rises through 180 degrees where its gain is |T|. Scaled below 1/|T| there, the loop
* loses the encirclement that holds the pole, so 1/|T| is the least fraction of its gain that it must
* keep while the output loop has none. With no such crossing it needs none.
let int_least_fraction = 0
let i = 0
let last = length(ph) - 2
while i le last
  if (ph[i] lt 180) and (ph[i + 1] ge 180) and (mag[i] gt 0)
    let crossing = mag[i] + (mag[i + 1] - mag[i]) * (180 - ph[i]) / (ph[i + 1] - ph[i])
    let fraction = 10 ^ (-crossing / 20)
    if fraction gt int_least_fraction
      let int_least_fraction = fraction
    end
  end
  let i = i + 1
end
print int_least_fraction
alter iinj1 acmag = 0
alter chc2 c=1e-18

* both amplifiers frozen: cmc1 and cmc2 held by 1 uF from the operating point, node 1 kicked
alter chc1 c=1e-6
alter chc2 c=1e-6
tran 10n 30u 0 10n
let n1cm = (v(xdut.n1p) + v(xdut.n1n)) / 2
meas tran n1cm_start find n1cm at=0.9u
let drift = abs(n1cm - n1cm_start)
meas tran drift_end find drift at=30u
let frozen_drift_end_mv = drift_end * 1000
print frozen_drift_end_mv
meas tran t_10mv when drift=0.01 cross=last
meas tran t_100mv when drift=0.1 cross=last
let frozen_tau_us = (t_100mv - t_10mv) / ln(10) * 1e6
print frozen_tau_us
alter chc1 c=1e-18
alter chc2 c=1e-18

* output loop, nothing held
alter vinj2 acmag = 1
ac dec 20 0.01 1g
let tv = -v(cmc2a) / v(cmc2l)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 0.01 1g
let tv = ac9.tv
let ii = -i(vinj2)
let ti = (1 - ii) / ii
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac out_none_dc_gain_db find mag at=0.01
meas ac out_none_phase0 find ph at=0.01
meas ac out_none_phase_peak max ph
meas ac out_none_fc when mag=0 fall=1
meas ac out_none_phase_fc find ph at=out_none_fc
alter iinj2 acmag = 0

* output loop, vbp held by 1 F
alter chbp c=1
alter vinj2 acmag = 1
ac dec 20 0.01 1g
let tv = -v(cmc2a) / v(cmc2l)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 0.01 1g
let tv = ac11.tv
let ii = -i(vinj2)
let ti = (1 - ii) / ii
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac out_vbp_dc_gain_db find mag at=0.01
meas ac out_vbp_phase0 find ph at=0.01
meas ac out_vbp_phase_peak max ph
meas ac out_vbp_fc when mag=0 fall=1
meas ac out_vbp_phase_fc find ph at=out_vbp_fc
alter iinj2 acmag = 0
alter chbp c=1e-18
.endc
.end
