* gmc_lpf2 common-mode loop gains, Middlebrook double injection at each cmc net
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

* probes: v(load) = v(amp) + vinj, iinj pushes into the amplifier side
vinj1 cmc1l cmc1a dc 0 ac 0
iinj1 0 cmc1a dc 0 ac 0
vinj2 cmc2l cmc2a dc 0 ac 0
iinj2 0 cmc2a dc 0 ac 0

.control
op
let idd_op_ua = -i(vdd) * 1e6
print idd_op_ua

* The sweeps start at 0.01 Hz, so a slow pole of either sign shows in the phase before the DC value
* is read.

* node-1 loop: voltage injection, then current injection
alter vinj1 acmag = 1
ac dec 40 0.01 1g
let tv1 = -v(cmc1a) / v(cmc1l)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 40 0.01 1g
let tv1 = ac1.tv1
let i1 = -i(vinj1)
let ti1 = (1 - i1) / i1
let t_int = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let mag_int = db(t_int)
let ph_int = 180 / pi * cph(t_int)
meas ac dc_gain_int_db find mag_int at=0.01
meas ac phase0_int find ph_int at=0.01
meas ac fc_int when mag_int=0 fall=1
meas ac phase_int find ph_int at=fc_int
meas ac phase_peak_int max ph_int

* A margin only for a loop that is negative at low frequency. A phase that rises above its DC
* value means a right-half-plane pole in the opened loop; the lag is then taken the long way round,
* as the Nyquist plot encircles -1 once, and phase_peak shows the rise.
if abs(phase0_int) < 30
  let lag_int = phase_int - phase0_int
  if lag_int > 0
    let lag_int = lag_int - 360
  end
  let pm_int_deg = 180 + lag_int
  let fc_int_mhz = fc_int / 1e6
  print pm_int_deg fc_int_mhz
end

* Least distance of the phase from 180 degrees wherever the gain is at least one, and the gain
* margin at each pass of the phase through 180 degrees with gain above one. A pass counts as no
* distance, because the grid can step over it.
let dist_int = 180 / pi * abs(ph(-t_int)) + 360 * (mag(t_int) lt 1)
let pm_min_int_deg = vecmin(dist_int)
let peak_int = vecmax(mag(t_int))
let re_int = real(t_int)
let im_int = imag(t_int)
let n180_int = 0
let gain_margin_int_db = 1000
let k = 1
while k < length(t_int)
  let km = k - 1
  if (im_int[k] * im_int[km] le 0) and (re_int[k] lt 0) and (mag_int[k] gt 0)
    let n180_int = n180_int + 1
    let gain_db = (mag_int[k] + mag_int[km]) / 2
    if gain_db lt gain_margin_int_db
      let gain_margin_int_db = gain_db
    end
  end
  let k = k + 1
end
print n180_int
if n180_int gt 0
  let pm_min_int_deg = 0
  print gain_margin_int_db
end
* a loop that never reaches a gain of one gives no figure
if peak_int ge 1
  print pm_min_int_deg
end
alter iinj1 acmag = 0

* output loop
alter vinj2 acmag = 1
ac dec 40 0.01 1g
let tv2 = -v(cmc2a) / v(cmc2l)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 40 0.01 1g
let tv2 = ac3.tv2
let i2 = -i(vinj2)
let ti2 = (1 - i2) / i2
let t_out = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let mag_out = db(t_out)
let ph_out = 180 / pi * cph(t_out)
meas ac dc_gain_out_db find mag_out at=0.01
meas ac phase0_out find ph_out at=0.01
meas ac fc_out when mag_out=0 fall=1
meas ac phase_out find ph_out at=fc_out
meas ac phase_peak_out max ph_out
if abs(phase0_out) < 30
  let lag_out = phase_out - phase0_out
  if lag_out > 0
    let lag_out = lag_out - 360
  end
  let pm_out_deg = 180 + lag_out
  let fc_out_mhz = fc_out / 1e6
  print pm_out_deg fc_out_mhz
end

let dist_out = 180 / pi * abs(ph(-t_out)) + 360 * (mag(t_out) lt 1)
let pm_min_out_deg = vecmin(dist_out)
let peak_out = vecmax(mag(t_out))
let re_out = real(t_out)
let im_out = imag(t_out)
let n180_out = 0
let gain_margin_out_db = 1000
let k = 1
while k < length(t_out)
  let km = k - 1
  if (im_out[k] * im_out[km] le 0) and (re_out[k] lt 0) and (mag_out[k] gt 0)
    let n180_out = n180_out + 1
    let gain_db = (mag_out[k] + mag_out[km]) / 2
    if gain_db lt gain_margin_out_db
      let gain_margin_out_db = gain_db
    end
  end
  let k = k + 1
end
print n180_out
if n180_out gt 0
  let pm_min_out_deg = 0
  print gain_margin_out_db
end
* a loop that never reaches a gain of one gives no figure
if peak_out ge 1
  print pm_min_out_deg
end
.endc
.end
