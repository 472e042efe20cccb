* gmc_lpf2 small-signal response, untrimmed cutoff
.include spice/gmc_lpf2.spice

.param vcm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac 0.5 180
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

.control
op
let idd_op_ua = -i(vdd) * 1e6
print idd_op_ua

ac dec 100 10k 100meg
let h = v(outp) - v(outn)
let hdb = db(h)
meas ac h0_db find hdb at=10k

* a filter that does not pass its signal gets no cutoff
if abs(h0_db) < 1
  let h3 = h0_db - 3
  meas ac f3db when hdb=h3 fall=1
  let f3db_mhz = f3db / 1e6
  print f3db_mhz
  meas ac peak_db max hdb
  let fhalf = f3db / 2
  meas ac h_half find hdb at=fhalf
  let shape_half_db = h_half - h0_db
  let peaking_db = peak_db - h0_db
  print shape_half_db peaking_db
end

* magnitude record for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac.txt hdb
.endc
.end
