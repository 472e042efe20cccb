* gmc_lpf2 output offset with zero differential input, one mismatch sample a run
.include spice/gmc_lpf2.spice

.param vcm=0.9 vamp=0.05

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)

* Two periods of the 200 mVpp tone from 0.5 us, then zero input. The second source starts exactly two
* periods later with the opposite sign, so the pair cancels from 2.5 us on.
vsp sp1 0 dc {vcm} sin({vcm} {vamp} 1meg 0.5u 0 0)
vspstop sp sp1 dc 0 sin(0 {-vamp} 1meg 2.5u 0 0)
vsn sn1 0 dc {vcm} sin({vcm} {-vamp} 1meg 0.5u 0 0)
vsnstop sn sn1 dc 0 sin(0 {vamp} 1meg 2.5u 0 0)
rsp sp inp 500
rsn sn inn 500
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

.control
save outp outn sp sn
tran 2n 5u 0 10n
let vdiff = v(outp) - v(outn)
let vsource = v(sp) - v(sn)
meas tran tone_pp pp vdiff from=1.5u to=2.5u
meas tran source_late pp vsource from=3u to=5u
meas tran vos avg vdiff from=4.5u to=5u
let outcm = (v(outp) + v(outn)) / 2
meas tran vocm avg outcm from=4.5u to=5u

* no figure for a filter that did not pass the tone or sits far from its common mode
if tone_pp > 0.15 & tone_pp < 0.25 & abs(vocm - 0.9) < 0.1 & source_late < 1e-6
  let vos_mv = vos * 1000
  print vos_mv
end
.endc
.end
