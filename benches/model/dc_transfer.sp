* gmc_lpf2 DC transfers of the four transconductors and the buffer, in place
* The model bench adds the corner, the cell netlists and spice/gmc_lpf2.spice ahead of this deck.

.param vcm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* differential input around the input common mode
vcm cm 0 {vcm}
vind d 0 0
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

* Node 1 and node 2 held at a differential voltage while their CM loops keep the common modes.
* Each source carries the sum of the currents that the two cells on that node push into its positive side.
vh1 xdut.xcore.n1p xdut.xcore.n1n 0
vh2 xdut.xcore.n2p xdut.xcore.n2n 0

* Every sweep point takes about a second, because Newton from the previous point fails here and
* gmin stepping finds it, so the sweeps span only a little more than the HD3 run's swing.
.control
set wr_singlescale
set wr_vecnames

* gm_in against the input, both nodes held at zero
dc vind -0.12 0.12 4m
let vin = v(inp) - v(inn)
let i1 = i(vh1)
wrdata dc_in.txt vin i1

* gm_int against node 1
dc vh1 -0.12 0.12 4m
let v1 = v(xdut.xcore.n1p) - v(xdut.xcore.n1n)
let i2 = i(vh2)
wrdata dc_int.txt v1 i2

* buffer against node 2, and gm_fb and gm_q against the output that it drives
dc vh2 -0.14 0.14 4m
let v2 = v(xdut.xcore.n2p) - v(xdut.xcore.n2n)
let vout = v(outp) - v(outn)
let vfb = v(outn) - v(outp)
let i1 = i(vh1)
let i2 = i(vh2)
wrdata dc_out.txt v2 vout vfb i1 i2
.endc
.end
