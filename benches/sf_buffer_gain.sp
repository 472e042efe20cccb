* sf_buffer small-signal gain and DC transfer into 1 pF per side

.param vincm=1.08

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* the buffer gets its vbn from the bias cell, each on its own supply source
vbias vdd vddb 0
xbias vddb vss pd pdb vbn vbp rdy rdyb vdd cgm_bias
.nodeset v(xbias.loop_p)={vdd-0.75} v(xbias.loop_n)=0.63 v(xbias.pcas)={vdd-0.95} v(xbias.ncas)=0.85
+ v(vbn)=0.69 v(vbp)={vdd-0.67}

* differential drive around node 2's common mode, through 500 ohm a side
vcm cm 0 {vincm}
vdif d 0 dc 0 ac 1
einp sp cm d 0 0.5
einn sn cm d 0 -0.5
rsp sp inp 500
rsn sn inn 500
vbuf vdd vddbuf 0
xbuf vddbuf vss inp inn outp outn vbn pd cm rdy rdyb sf_buffer
clp outp 0 1p
cln outn 0 1p

.control
op
let vbn_mv = 1000 * v(vbn)
let ibuf_ua = 1e6 * i(vbuf)
let outcm_mv = 500 * (v(outp) + v(outn))
let shift_mv = 1000 * v(cm) - outcm_mv
print vbn_mv

* an unbiased buffer gets no figures
if vbn_mv > 400 & vbn_mv < 1000 & ibuf_ua > 20
  print ibuf_ua outcm_mv shift_mv
  dc vdif -0.4 0.4 0.005
  let vod = v(outp) - v(outn)
  let slope = deriv(vod)
  meas dc gain_dc find slope at=0
  meas dc vod_hi find vod at=0.12
  meas dc vod_lo find vod at=-0.12
  let gain_chord = (vod_hi - vod_lo) / 0.24
  let compression_pct = 100 * (1 - gain_chord / gain_dc)
  print gain_chord compression_pct
  ac dec 50 10k 2g
  let h = v(outp) - v(outn)
  let hdb = db(h)
  meas ac gain_ac_db find hdb at=10k
  meas ac gain_1mhz_db find hdb at=1meg
  let h3 = gain_ac_db - 3
  meas ac f3db when hdb=h3 fall=1
  let f3db_mhz = f3db / 1e6
  print f3db_mhz
end
.endc
.end
