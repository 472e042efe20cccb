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

* The sweeps start at 0.01 Hz because cmfb_amp integrates below its zero, and the loop phase
* returns to its DC value only below a few hertz.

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
.endc
.end
