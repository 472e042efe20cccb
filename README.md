# gmc_lpf2

gmc_lpf2 is a fully differential second-order Gm-C low-pass channel filter for SKY130, built as a hard
macro for a duty-cycled receiver. It sits between the mixer and the baseband ADC, drives the ADC
sampler (1 pF per side), and wakes from power-down to a settled linear state in well under 2 us. The
filter is a Butterworth biquad of four identical transconductors. Each is an NMOS differential pair
linearized by source degeneration, with one res_high_po resistor between the two sources. A
constant-gm reference biases everything from a resistor of the same type, so Gm tracks 1/R and the
cutoff follows 1/(RC) without a trim. One pin, PD, powers the macro down with no clock.

This cut repairs what a review of the third cut found. The wake holds every node, both outputs and
both CM amplifiers' outputs at their own working levels from a cell inside the macro, so the loops
start where they settle and the input pins no longer feed the holds. The bias reference runs at the
input pair's own current density, so the pair's gm Rs holds over the corners and HD3 keeps 16 dB of
margin at the slow corner. The buffer's sinks are resistors, which cut the wideband noise that the ADC
sampler sees. The transconductor (gm_cell) and the common-mode feedback amplifier (cmfb_amp) are
drawn in Magic, and every filter bench runs them from their extracted layouts. The bias (cgm_bias),
the output buffer (sf_buffer) and the wake holds (wake_hold) are simulated from their schematics
with estimated wire loads. A Verilog-A model of the filter (model/gmc_lpf2.va) is fitted to the
transistors by the model bench and drops in where the macro stands. The datasheet is
doc/datasheet.rst.

## Block diagram

```
                      vref = input CM (2 x res_high_po from inp/inn, 2.2 pF MIM)
                        |                                   |
inp/inn --[gm_in ]--+-- node1: C1 to vss --[gm_int]--+-- node2: C2 to vss --[sf_buffer]--+-- outp/outn
          [gm_fb ]--+        |                [gm_q  ]--+                                |    1 pF each
              ^        [cmfb_amp] senses node1     ^        [cmfb_amp] senses outp/outn   |
              |                                    |                                     |
              +---------------- outp/outn, crossed -+------------------------------------+
cgm_bias:  pdb, vbn, vbp to every block; rdy, rdyb to the holds
wake_hold: vcopy (node 1, outputs), vnode2 (node 2), cmc1 and cmc2 levels, from PD falling until rdy
```

| Block | Cell | What it does | Block figure at tt (block bench, schematic) |
|---|---|---|---|
| Bias | cgm_bias | Beta-multiplier constant-gm reference whose devices are 30/1 lvt units at the input pair's density, with cascoded mirrors, a start-up injector, PD clamps, the PD inverter, and a settled-current detector with a watchdog that raises rdy | unit currents move 0.22% (tail) and 0.35% (load) from 1.62 to 1.98 V, the reference 0.66% (cgm_bias_supply) |
| Transconductor | gm_cell | Degenerated lvt pair (2 x 30/1 a side) with one res_high_po half from each source to a shared tail of four 30/2 units; cascoded PMOS loads, 64/4 fixed and 16/2 on cmc | Gm = 96.1 uS, 82.9 uA a cell, tail CM resistance 99 kohm (gm_cell_dc) |
| CM feedback | cmfb_amp | Folded amplifier with lvt sense pairs and a low DC gain set by a cmc-driven source pair, which balances at vbc, a replica of the cmc loads; its RZ CZ zero returns to a local diode vbq | 9.1 dB DC gain, 1.1 mV offset, 46.3 uA (cmfb_amp_dc) |
| Output buffer | sf_buffer | Native NMOS source followers into res_high_po sinks, running from PD falling; clamps to vss in PD, and lvt gates that hold the outputs on vcopy until rdy | gain 0.799, 138 MHz into 1 pF, own HD3 -98.4 dBc at 200 mVpp, 91 uA for both sides (sf_buffer_gain) |
| Wake holds | wake_hold | Unity-gain copy of vref (vcopy), a servoed replica of the follower (vnode2) and two replicas of cmfb_amp's balance level, each with its own res_high_po bias, on only from PD falling until rdy | none; its figures are the wake bench's |

Each block figure comes from `make sim BENCH=NAME CORNER=tt`, which runs the block bench of that
name from benches/ on the schematic netlists.

The leaf cells are wired xschem schematics in xschem/, and the .sch files are their source. The
levels above them (the two integrators, the capacitors, the input CM divider, the hold gates and the
wire loads between blocks) are hand-written SPICE in spice/gmc_lpf2.spice.

### Power-down and wake-up

The macro has three states. With PD high every current path is off, the outputs are clamped to vss,
and node 1 and vcopy are parked on vref. After PD falls the bias starts, and wake_hold holds node 1
and the outputs on vcopy, a unity-gain copy of vref, node 2 on vnode2, the level at which a replica of
the follower puts its source at vref, and cmc1 and cmc2 on replicas of the level at which cmfb_amp
balances. The followers run from PD falling, so they carry their working current before the holds
open. Each hold source has its own res_high_po bias, so it is stiff before vbn is live, and none of
it draws current in PD or after rdy.

cgm_bias raises rdy once its reference has settled: a detector compares copies of the multiplier's
two branches at the same gate voltage and finds the loop within a few percent of its fixed point,
with a dwell of about 0.1 us so that a pass through that band on the rise does not count. A watchdog
raises rdy 0.75 to 1.2 us after the start-up detector fires if mismatch keeps the detector's band
shut, and rdy then holds itself until PD rises. At rdy every hold opens. Any PD pulse, however short,
takes rdy down at once and resets the detector and the watchdog, so no state of one wake survives
into the next. On a supply ramp with PD low, rdy rises once the supply reaches 0.91 to 1.11 V and the
reference has started. The inputs see only the 188 kohm of the CM sense divider in every state.

## Layout

layout/gm_cell.tcl and layout/cmfb_amp.tcl are short Magic scripts that place the kit's generated
devices and draw each wire; `make layout` builds build/gds/CELL.gds from them. The input pair of
gm_cell is common-centroid (M1A M2A M2B M1B) with dummies, the two degeneration halves stand side by
side with a dummy strip on each side (both ends on vss, which LVS drops as shorted), the tail row is DT1 MT1 MT2 MTB MT3 MT4 DT2 about its diode, and the load row is MP1A MP2A MC1A
MC2A MC2B MC1B MP2B MP1B, so the cmc load halves are interleaved at its centre. The sense pairs of
cmfb_amp are common-centroid with dummies. Each drawn cell has a configuration of its own that
checks DRC (KLayout's deck and Magic's full rules), LVS and one row on the extracted cell.

| Cell | Area | Configuration | Row on the extracted cell |
|---|---|---|---|
| gm_cell | 10089 um2 | signoff/gm_cell.toml | HD3 of the filter, -56.13 dBc worst (ss_cold), SIGNOFF PASS |
| cmfb_amp | 3679 um2 | signoff/cmfb_amp.toml | output CM loop margin, 63.6 deg worst (ss_cold_lowrc), SIGNOFF PASS |

![gm_cell](doc/gm_cell_layout.png)

![cmfb_amp](doc/cmfb_amp_layout.png)

The pictures are written from the GDS by tools/layout_png.py (`make pictures`). The figures in this
table come from `signoff run` on each configuration on the circuits of commit a28ce69.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input at 0.9 V common mode, from a 1 kohm differential source |
| outp, outn | output | Differential output at 0.9 V common mode, into 1 pF per side; held at vss in PD |
| pd | input | Power-down, active high, CMOS levels of vdd, no clock |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

The figures come from `signoff run signoff/gmc_lpf2.toml` on the circuits of commit a28ce69
(SIGNOFF OPEN: every row met but the own row hold_input, which stands in signoff/pending), and the CI
run of the final commit on a clean clone printed the same table. The runs had gm_cell and cmfb_amp
extracted from their layouts and cgm_bias, sf_buffer and wake_hold on their schematics, over the
five locked corners: tt (1.8 V, 27 C), ss_cold and ss_cold_lowrc (1.62 V, -40 C, high and low
passives), ff_hot (1.98 V, 85 C, low passives) and ff_hot_highrc (1.62 V, 85 C, high passives).
"Worst" is the figure closest to its limit, at the corner named. The sign-off's own table marks each
row "met on the schematic" because cgm_bias, sf_buffer and wake_hold have no layout yet; the
netlists of its runs, the 30 offset samples among them, hold gm_cell and cmfb_amp as extracted.

| Row | Limit | Worst | Corner | Range over corners | Status |
|---|---|---|---|---|---|
| HD3, 200 mVpp differential at 1 MHz | at most -40 dBc | -56.12 dBc | ss_cold | -67.45 to -56.12 | met |
| Gain at 1 MHz, tt | -0.5 to 0.5 dB | -0.260 dB | tt | | met |
| Gain at 1 MHz | -1 to 1 dB | -0.292 dB | ss_cold | -0.292 to -0.260 | met |
| -3 dB cutoff, untrimmed | 3.5 to 6.5 MHz | 3.588 MHz | ff_hot_highrc | 3.588 to 6.238 (4.696 at tt) | met |
| Wake-up from PD | at most 2 us | 0.752 us | ss_cold | 0.516 to 0.752 | met |
| Active supply current | at most 0.8 mA | 0.570 mA | tt | | met |
| Power-down current | at most 2 uA | 0.708 uA | ff_hot | | met |
| Output level in PD | at most 20 mV | 0.0007 mV | ff_hot_highrc | | met |
| Node-1 CM loop phase margin | at least 55 deg | 62.5 deg | ss_cold_lowrc | 62.5 to 66.9 | met |
| Output CM loop phase margin | at least 55 deg | 63.4 deg | ss_cold_lowrc | 63.4 to 67.1 | met |
| Bias start-up after PD falls | at most 1 us | 0.612 us | ss_cold | 0.244 to 0.612 | met |
| Bias after a 20 us supply ramp, over live | 0.95 to 1.05 | 1.00 | tt | | met |
| Model HD3 against transistors, tt | at most 3 dB | 0.16 dB | tt | | met |
| Two-tone IIP3 from the model, tt (stretch) | printed | 3.68 dBV | tt | | measured |
| Output offset, 3 sigma of 30 samples at tt (stretch) | -15 to 15 mV | 6.9 mV | tt | | met |

Our own rows live in the same configuration, each with its reason, and are judged in the same run:

| Own row | Limit | Worst | Corner | Range over corners | Status |
|---|---|---|---|---|---|
| wake_margin: wake-up from a long power-down | at most 1.5 us | 0.752 us | ss_cold | 0.516 to 0.752 | met |
| wake_cm_peak: highest output CM after PD falls | at most 1.2 V | 0.945 V | ss_cold_lowrc | 0.934 to 0.945 | met |
| wake_duty: slowest wake after sleeps of 100 ns, 1, 3 and 10 us | at most 1.5 us | 0.760 us | ss_cold | 0.516 to 0.760 | met |
| duty_cm_peak: highest output CM over those wakes | at most 1.2 V | 1.075 V | ff_hot | 0.945 to 1.075 | met |
| wake_cm_min: lowest output CM from rdy until settled | at least 0.85 V | 0.883 V | ss_cold | 0.883 to 0.896 | met |
| rdy_cmc: larger cmc error at rdy | at most 50 mV | 15.7 mV | ff_hot | 1.0 to 15.7 | met |
| hold_input: input CM current on a wake, 20 ns average | at most 5 uA | 5.48 uA | tt | 4.43 to 5.48 | missed, pending |
| rdy_bias: reference at rdy over its live value | -5 to 5% | 4.36% | ss_cold | 0.60 to 4.36 | met |
| cmfb_pm_min_int: node-1 loop, least distance from 180 deg with gain | at least 45 deg | 60.5 deg | ff_hot | 60.5 to 62.9 | met |
| cmfb_pm_min_out: output loop, the same | at least 45 deg | 63.9 deg | ss_cold_lowrc | 63.9 to 67.3 | met |
| cm_kick_settle: settling within 1 mV after 30 and 300 mV CM kicks | at most 1 us | 0.820 us | ss_cold | 0.508 to 0.820 | met |
| noise_out: output noise, 10 kHz to 10 MHz (.noise estimate) | at most 200 uV rms | 145.2 uV | tt | | met |
| noise_wide: output noise, 10 kHz to 1 GHz (.noise estimate) | at most 200 uV rms | 188.3 uV | tt | | met |
| hd3_design: HD3 at 200 mVpp | at most -55 dBc | -56.12 dBc | ss_cold | -67.45 to -56.12 | met |
| idd_design: active supply current | at most 0.6 mA | 0.570 mA | tt | | met |

The same run prints what a designer needs beside each row. Node 1 and the output sit at 893.7 to
907.1 mV (hd3 bench, n1cm_mv and outcm_mv) and node 2 at 1.008 to 1.178 V. rdy rises 0.46 to 0.63 us
after PD falls, and at that moment vref, node 1, node 2 and both cmc nets are within 16 mV of their
settled levels (wake bench). Neither opened CM loop passes 180 degrees with gain above one at any
corner (cmfb_loop, n180_int and n180_out); the node-1 loop crosses over at 2.7 to 4.4 MHz and the
output loop at 4.1 to 6.5 MHz. The pair's gm Rs per half is 3.11 to 3.42 over the corners, the least margin over
Vdsat of any gm_cell tail, load or cascode over the tone is 81.3 mV (the node-2 loads at ss_cold) and
of any tail 91.3 mV (ff_hot), from the hd3_headroom diagnostic deck on the schematic at the five
corners.

The two planted faults on the start-up injector are caught in the same run, and so is the planted
fault in gm_cell's layout (tests/faults/gm_cell_degeneration_one_source.patch, a strap that joins
the two pair sources so the pair runs undegenerated), which fails the cutoff row at every corner
(doc/notes/gm_cell_degeneration_one_source.rst). The planted layout fault
tests/faults/gm_cell_pair_crossed.patch (one half of each input device on the other input) fails
the LVS of `signoff run signoff/gm_cell.toml`.

doc/crossings.txt holds every row bench at the temperatures and supply that the locked corners leave
out (`make crossings`, gm_cell and cmfb_amp extracted, on the circuits of commit a28ce69; its hd3
runs started on the cgm_bias netlist one revision earlier, whose only difference, the ready latch's
gating by the start-up detector, acts on a supply ramp with PD low). Every wake there settles within
0.86 us and HD3 is at most -56.87 dBc (ff_hot_highrc at -40 C). Four crossing targets stay open in
signoff/pending: the cutoff at ss_cold moved to 85 C is 3.569 MHz, 1.97% above its limit against
the 2% we hold; the node-2 cascodes at ss_cold_lowrc moved to 85 C keep 19.9 mV over Vdsat against
the 50 mV we hold; the reference at rdy is 5.47% above live at ff_hot moved to -40 C; and the model
bench refuses its fit at ff_hot_highrc moved to -40 C, where the fits at two tolerances differ.

A few findings stay open, each with its attempts in doc/design_notes.rst and a row in
signoff/pending:

- A wake still pulls up to 5.48 uA of common-mode current from the inputs (20 ns average, tt),
  against the 5 uA we hold. It is gm_in's gate charge as its shared tail comes up late in the hold.
  Three ways of bringing the tail up earlier or more slowly each broke the wake at a fast or slow
  corner.
- With the output amplifier frozen, the opened node-1 CM loop has a right-half-plane pole, because
  each gm_cell's shared tail turns its input common mode into output current, and with both
  amplifiers frozen the node-1 CM drifts off with a 1.0 to 3.0 us time constant. The node-1 loop
  must keep 1.2 to 2.3% of its gain whenever the output loop has none (cm_loop_trace). The closed
  loops are stable with margin and the CM kicks settle at every corner.

## Model

model/gmc_lpf2.va is a continuous-time Verilog-A model with the macro's ports, compiled by OpenVAF
(`make model` writes build/model/gmc_lpf2.osdi). It holds the two integrator states, the four
transconductors as i = s (alpha1 v + alpha3 v^3), the buffer with its gain and cubic term, and a
wake state s that follows PD through ds/dt = ((1 - p) - s)/tau, with p a smooth function of the PD
voltage. In PD the outputs sit at vss, and awake their common mode is the input's. The model does
not show the output common mode during a wake, nor the hold before rdy.

The model bench (`model` in signoff/gmc_lpf2.toml, tools/model_bench.py with the decks in
benches/model/) fits it at the corner it runs. It sweeps each transconductor in place, with node 1
and node 2 held at a differential voltage by a floating source while the CM loops keep their common
modes, and fits alpha1 and alpha3 on the odd part of each transfer over the swing that the HD3 run
puts on that cell (tools/alpha_fit.py). The buffer's gain and cubic term come from the same sweep of
node 2. The AC run gives C1, C2 and node 1's loss. tau is fitted so that the model's wake time
equals the transistors', so the two wake times agree by construction. The bench stops if a fit
moves by more than 2% between reltol 1e-5 and 1e-6, or if the model's cutoff is more than 2% from
the transistors'. The figures below come from the model bench at tt in the run on the circuits of
commit a28ce69 (transistors with gm_cell and cmfb_amp extracted):

| Figure | Transistors | Model |
|---|---|---|
| HD3, 200 mVpp at 1 MHz | -62.02 dBc | -62.18 dBc (0.16 dB apart) |
| Gain at 1 MHz | -0.260 dB | -0.224 dB |
| Cutoff | 4.696 MHz | 4.675 MHz |

The fitted alpha1 are 48.1 to 49.6 uS and alpha3 -13.6 to -14.0 uA/V^3, the buffer gain 0.799 with a
cubic term of -0.0030 V^-2, C1 and C2 4.49 and 2.26 pF per side, and the fitted tau 142 ns. The
two-tone IIP3 at 1.9 and 2.1 MHz is 3.68 dBV at tt (one tone's rms at the input), from 100 mVpp
tones with IM3 at -65.5 dBc; it comes from the model fitted at tt and is quoted at tt alone. The
records of HD3 against level and the two-tone sweep are in doc/model_records.txt (`make records` at
commit 8f9de91, whose circuits are those of a28ce69). At 800 mVpp the model reads -37.2 dBc against
-32.9 dBc on the transistors, so the cubic model is optimistic far above the test level.

## Noise

doc/noise.txt holds a .noise estimate at tt, ss_cold and ff_hot (`make noise`, gm_cell and cmfb_amp
extracted, from an ideal source, on the circuits of commit a28ce69). At tt the output noise is 145.2
uV rms from 10 kHz to 10 MHz and 188.3 uV rms over the whole band that the 1 pF sampler takes (10 kHz
to 1 GHz, 213.1 on the third cut); at ff_hot the same figures are 159.7 and 217.3 uV. The
input-referred density at tt is 45 nV/sqrt(Hz) at 100 kHz and 47 nV/sqrt(Hz) at 1 MHz. The SNR at
the 200 mVpp test level, tt, is 53.5 dB in band and 51.2 dB over the sampler's band. HD3 reaches -40
dBc at 612 mVpp on the transistors at tt, so the in-band dynamic range at tt from that level over the
output noise is 63.2 dB. The fixed PMOS loads and the degeneration halves make most of the noise in
band, and the buffer, now with resistor sinks, 17.5% of it over the sampler's band. The kit's
res_high_po model carries no flicker noise, and both the degeneration halves and the buffer's sink
resistors carry DC, so their flicker noise is missing from the estimate; the kit gives no bound for
it. The own rows noise_out and noise_wide hold the estimate at tt to 200 uV rms.

## Set-up

The project needs `signoff`, the project's sign-off command, installed on this machine with its own
manual (`signoff help`). It also needs xschem, ngspice, OpenVAF, Magic, Netgen, KLayout, the sky130A
PDK under `$PDK_ROOT`, and Python 3 with NumPy, Matplotlib and pytest. The last line of `signoff run`
is the verdict, and only SIGNOFF PASS is signed off. The runs of the two drawn cells end in SIGNOFF
PASS. The filter's run ends in SIGNOFF OPEN, because one own row, hold_input, is missed and stands in
signoff/pending; it is not signed off until that row is met.

Build the netlists and layouts and run the sign-off:

    make && signoff run signoff/gmc_lpf2.toml

Run the tests:

    make test

`make sim BENCH=hd3 CORNER=tt` runs one bench at one corner (a row bench from the configuration, a
block bench from benches/diag/diag.toml), and `make diag BENCH=hd3_headroom CORNER=tt` runs a
diagnostic deck that prints device parameters on the schematic. `make check` runs the tests and the
sign-off. `make noise`, `make records` and `make datasheet` write doc/noise.txt,
doc/model_records.txt and the datasheet with its plots.

CI runs .ci/run, which checks the tools, builds from source, runs `make test` and then `signoff run`
on each configuration in signoff/, and prints the pending list. It took 1111 s (about 19 minutes) on
an 8-core machine, in the run of commit 8f9de91 on a clean clone with an empty HOME: gm_cell and
cmfb_amp ended in SIGNOFF PASS, and the filter in SIGNOFF OPEN with only the pending row hold_input
open. The filter's whole run, its three planted faults and the duty and model benches take the
longest.

## Status

Every row of the specification is built and met at the five corners, with gm_cell and cmfb_amp
drawn and extracted, and the model within 0.2 dB of the transistors. Every own row is met but one:
a wake pulls up to 5.48 uA from the inputs against the 5 uA we hold. cgm_bias, sf_buffer and
wake_hold are not drawn yet, and the capacitor trim and the fourth-order version are not built.
signoff/pending lists those, the input current, the node-1 loop's right-half-plane pole with the
output amplifier frozen, and four targets at the recorded crossings.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | gmc_lpf2.spice, hand-written |
| layout/ | Magic scripts of the drawn cells |
| benches/ | ngspice decks: row benches, block benches, the model bench's decks under model/, diagnostic decks under diag/ |
| model/ | the Verilog-A model |
| tools/ | waveform measures, the alpha fit, the model bench and its records, the noise report, the layout pictures |
| signoff/ | the configurations, the copied locked limits and the pending list |
| tests/ | pytest; tests/cases for own inputs, tests/faults for planted-fault patches |
| doc/ | datasheet and its generator and plots, design review table, design notes, noise and model records, recorded crossings |
