* gmc_lpf2 small-signal response against the port voltage, for the model's capacitances
* The model bench puts the transistors or the model on the DUT line and adds the corner ahead of this deck.

.param vcm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac 0.5 180
rsp sp inp 500
rsn sn inn 500
DUT dut inp inn outp outn pd vdd vss
clp outp 0 1p
cln outn 0 1p

.control
ac dec 50 10k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hre = real(h)
let him = imag(h)
set wr_singlescale
set wr_vecnames
wrdata ac.txt hre him
.endc
.end
