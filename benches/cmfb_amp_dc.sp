* cmfb_amp alone: DC transfer from the sensed common mode to cmc, and its gain
.param vcm=0.9

vdd vdd 0 {vdd}
vamp vdd vdd_amp 0
vss vss 0 0
vpd pd 0 0

* bias and vref as the filter makes them
xbias vdd vss pd pdb vbn vbp rdy rdyb vdd cgm_bias
vinp inp 0 {vcm}
vinn inn 0 {vcm}
xrcmp inp vref vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=200
xrcmn inn vref vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=200

* the sensed pair, driven from a swept common mode through the node's own 1 kohm
vsense sense 0 dc {vcm} ac 1
rsp sense senp 1k
rsn sense senn 1k
xdut vdd_amp vss senp senn vref cmc vbn vbp pd pdb cmfb_amp

* the two gm_cells of one integrator load cmc, outputs held at their level
xgm1 vdd vss inp inn out1p out1n cmc vbp vbn gm_cell
xgm2 vdd vss inp inn out2p out2n cmc vbp vbn gm_cell
vo1p out1p 0 {vcm}
vo1n out1n 0 {vcm}
vo2p out2p 0 {vcm}
vo2n out2n 0 {vcm}

.control
op
let iamp_ua = i(vamp) * 1e6
print iamp_ua

* coarse transfer over +-100 mV of sensed CM
dc vsense 0.8 1.0 1m
let cmc_low = v(cmc)[0]
let cmc_high = v(cmc)[length(v(cmc)) - 1]
let vbc_op = v(xdut.vbc)[0]
print cmc_low cmc_high vbc_op

* cmc must rise with the sensed CM and pass the replica level vbc, or the loop sign is wrong
if cmc_low < vbc_op
  if cmc_high > vbc_op
    let above_vbc = v(cmc) - v(xdut.vbc)
    meas dc trip_coarse when above_vbc=0 cross=1
    let fine_start = trip_coarse - 2m
    let fine_stop = trip_coarse + 2m
    dc vsense $&fine_start $&fine_stop 2u
    let above_vbc = v(cmc) - v(xdut.vbc)
    let slope = deriv(v(cmc))
    meas dc trip when above_vbc=0 cross=1
    meas dc slope_max max slope
    let vref_op = v(vref)[0]
    let offset_mv = (trip - vref_op) * 1000
    let dc_gain_db = 20 * log10(slope_max)
    print offset_mv dc_gain_db

    * small-signal gain at that balance point
    alter vsense dc = trip
    ac dec 20 0.1 100meg
    let gain = db(v(cmc))
    meas ac gain_1hz_db find gain at=1
    meas ac gain_5mhz_db find gain at=5meg
    print gain_1hz_db gain_5mhz_db
  end
end
.endc
.end
