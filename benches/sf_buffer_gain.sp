* sf_buffer small-signal gain, DC transfer and own HD3 into 1 pF per side

.param vincm=1.08

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* the bias cell gives pdb, which closes the drain and sink switches, and rdy, which opens the output holds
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
xbuf vddbuf vss inp inn outp outn pd cm rdy pdb sf_buffer
clp outp 0 1p
cln outn 0 1p

.control
op
let rdy_mv = 1000 * v(rdy)
let ibuf_ua = 1e6 * i(vbuf)
let outcm_mv = 500 * (v(outp) + v(outn))
let shift_mv = 1000 * v(cm) - outcm_mv
print rdy_mv

* a buffer that is not released or not biased gets no figures
if rdy_mv > 900 * v(vdd) & ibuf_ua > 20
  print ibuf_ua outcm_mv shift_mv

  * The cubic term is a few ppm of the linear one, below the default tolerance, so the sweep
  * runs tight. The odd part at two levels gives the linear and the cubic coefficient.
  option reltol=1e-7 vntol=1e-10 abstol=1e-15
  dc vdif -0.24 0.24 0.005
  let vod = v(outp) - v(outn)
  meas dc vod_p1 find vod at=0.12
  meas dc vod_n1 find vod at=-0.12
  meas dc vod_p2 find vod at=0.24
  meas dc vod_n2 find vod at=-0.24
  let odd1 = (vod_p1 - vod_n1) / 2
  let odd2 = (vod_p2 - vod_n2) / 2
  let cubic = (odd2 - 2 * odd1) / (0.24^3 - 2 * 0.12^3)
  let gain_dc = (odd1 - cubic * 0.12^3) / 0.12

  * own HD3 at the filter's test level, 200 mVpp differential at the output
  let amplitude = 0.1 / gain_dc
  let hd3_ratio = abs(cubic) * amplitude^2 / (4 * gain_dc)
  print gain_dc cubic
  if gain_dc > 0.6 & gain_dc < 1
    let hd3_buf_dbc = 20 * log10(hd3_ratio + 1e-12)
    print hd3_buf_dbc
  end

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
