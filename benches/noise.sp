* gmc_lpf2 noise estimate from .noise, output and input-referred, 10 kHz to 10 MHz and to 1 GHz
.include spice/gmc_lpf2.spice

.param vcm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* Ideal differential drive with no source resistance. vin carries the whole signal, so .noise refers
* the filter's own noise to it, and the E sources add none.
vcm cm 0 {vcm}
vin vd 0 dc 0 ac 1
ep inp cm vd 0 0.5
en inn cm vd 0 -0.5
xdut inp inn outp outn pd vdd vss gmc_lpf2
clp outp 0 1p
cln outn 0 1p

.control
op
let idd_op_ua = -i(vdd) * 1e6
print idd_op_ua

* DC drop over the degeneration halves of the input cell, for the report's flicker note
let deg_drop_mv = 500 * (v(xdut.xcore.xgin.tail_p) + v(xdut.xcore.xgin.tail_n) - 2 * v(xdut.xcore.xgin.tail))
print deg_drop_mv

noise v(outp,outn) vin dec 20 10k 10meg 1

* densities in V/sqrt(Hz)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* every noise source integrated over the band, V rms
setplot noise2
print all > noise_sources.txt
let onoise_uv = onoise_total * 1e6
print onoise_uv

* The sampler takes the whole band, so a second run integrates to 1 GHz. Its plots are noise3 and
* noise4, whatever the first run left.
noise v(outp,outn) vin dec 20 10k 1g 1
setplot noise3
wrdata noise_spectrum_wide.txt onoise_spectrum inoise_spectrum
setplot noise4
print all > noise_sources_wide.txt
let onoise_wide_uv = onoise_total * 1e6
print onoise_wide_uv

* a filter that does not pass its band gives no figure
setplot noise1
let gain_10k = onoise_spectrum[0] / inoise_spectrum[0]
print gain_10k
if (gain_10k gt 0.8) and (gain_10k lt 1.2)
  let vout_uv = noise2.onoise_total * 1e6
  let vout_wide_uv = noise4.onoise_total * 1e6
  print vout_uv vout_wide_uv
end
.endc
.end
