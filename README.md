# gmc_lpf2

gmc_lpf2 is a fully differential second-order Gm-C low-pass channel filter for SKY130, built as a hard
macro for a duty-cycled receiver. It sits between the mixer and the baseband ADC, drives the ADC
sampler (1 pF per side), and wakes from power-down to a settled linear state in well under 2 us. The
filter is a Butterworth biquad of four identical transconductors. Each is an NMOS differential pair
linearized by source degeneration, with one res_high_po resistor between the two sources. A
constant-gm reference biases everything from a resistor of the same type, so Gm tracks 1/R and the
cutoff follows 1/(RC) without a trim. One pin, PD, powers the macro down with no clock.

This is the third cut. It wakes after any sleep without an output excursion, its common-mode loops
have no right-half-plane pole, and its transconductors share one tail, which cuts the output noise
to 148 uV rms. The transconductor (gm_cell) and the common-mode feedback amplifier (cmfb_amp) are
drawn in Magic, and every filter bench runs them from their extracted layouts. The bias (cgm_bias)
and the output buffer (sf_buffer) are simulated from their schematics with estimated wire loads. A
Verilog-A model of the filter (model/gmc_lpf2.va) is fitted to the transistors by the model bench
and drops in where the macro stands. The datasheet is doc/datasheet.rst.

## Block diagram

```
                      vref = input CM (2 x res_high_po from inp/inn); vhold = a stiff copy, PD and hold only
                        |                                  |
inp/inn --[gm_in ]--+-- node1: C1 to vss --[gm_int]--+-- node2: C2 to vss --[sf_buffer]--+-- outp/outn
          [gm_fb ]--+        |                [gm_q  ]--+                                |    1 pF each
              ^        [cmfb_amp] senses node1     ^        [cmfb_amp] senses outp/outn   |
              |                                    |        (node 2 until rdy)            |
              +---------------- outp/outn, crossed -+------------------------------------+
cgm_bias: pdb, vbn, vbp to every block; rdy, rdyb to the holds and sf_buffer
```

| Block | Cell | What it does | Block figure at tt (block bench, schematic) |
|---|---|---|---|
| Bias | cgm_bias | Beta-multiplier constant-gm reference with cascoded 40/4 mirrors, a start-up injector, PD clamps, the PD inverter, and a ready timer that raises rdy once the reference has charged a 0.4 pF MIM from a third of a unit current | unit currents move 0.27% (tail) and 0.34% (load) from 1.62 to 1.98 V (cgm_bias_supply) |
| Transconductor | gm_cell | Degenerated lvt pair (2 x 30/1 a side) with one res_high_po half from each source to a shared tail of four 30/2 units; cascoded PMOS loads, 64/4 fixed and 16/2 on cmc | Gm = 93.6 uS, 71.5 uA a cell, tail CM resistance 140 kohm (gm_cell_dc) |
| CM feedback | cmfb_amp | Folded amplifier with lvt sense pairs and a low DC gain set by a cmc-driven source pair, which balances at vbc, a replica of the cmc loads; its RZ CZ zero returns to a local diode vbq, never to vbp | 9.2 dB DC gain, 1.2 mV offset, 39.9 uA (cmfb_amp_dc) |
| Output buffer | sf_buffer | Native NMOS source followers whose drain switches and sink switches stay open until rdy, output clamps to vss in PD, and lvt gates that hold the outputs at vref from PD falling to rdy | gain 0.843, 128 MHz into 1 pF (sf_buffer_gain) |

Each block figure comes from `make sim BENCH=NAME CORNER=tt`, which runs the block bench of that
name from benches/ on the schematic netlists.

The leaf cells are wired xschem schematics in xschem/, and the .sch files are their source. The
levels above them (the two integrators, the capacitors, the input CM divider, the hold divider and
its switches, the node holds, the output amplifier's sense switches and the wire loads between
blocks) are hand-written SPICE in spice/gmc_lpf2.spice.

### Power-down and wake-up

The macro has three states. With PD high every current path is off, the outputs are clamped to vss,
and node 1 and node 2 are parked at vhold, a second divider of the input (2 x about 2.8 kohm)
switched on only then. After PD falls the bias starts while node 1 and node 2 stay on vhold, the
outputs are held at vref, the followers draw nothing, and the output amplifier senses node 2, so
every transconductor and both amplifiers sit at their working input level. cgm_bias raises rdy once
its reference has delivered a set charge, 0.30 to 0.51 us after PD falls, and every hold opens. Any
PD pulse, however short, takes rdy down at once and empties the timer, so no state of one wake
survives into the next. In PD and until rdy the inputs see about 5.7 kohm differential; awake they
see the 188 kohm of the CM sense divider.

## Layout

layout/gm_cell.tcl and layout/cmfb_amp.tcl are short Magic scripts that place the kit's generated
devices and draw each wire; `make layout` builds build/gds/CELL.gds from them. The input pair of
gm_cell is common-centroid (M1A M2A M2B M1B) with dummies, the two degeneration halves stand side by
side, the tail row is DT1 MT1 MT2 MTB MT3 MT4 DT2 about its diode, and the load row is MP1A MP2A MC1A
MC2A MC2B MC1B MP2B MP1B, so the cmc load halves are interleaved at its centre. The sense pairs of
cmfb_amp are common-centroid with dummies. Each drawn cell has a configuration of its own that
checks DRC (KLayout's deck and Magic's full rules), LVS and one row on the extracted cell.

| Cell | Area | Configuration | Row on the extracted cell |
|---|---|---|---|
| gm_cell | 9012 um2 | signoff/gm_cell.toml | HD3 of the filter, -50.79 dBc worst (ss_cold), SIGNOFF PASS |
| cmfb_amp | 3679 um2 | signoff/cmfb_amp.toml | output CM loop margin, 57.07 deg worst (ss_cold_lowrc), SIGNOFF PASS |

![gm_cell](doc/gm_cell_layout.png)

![cmfb_amp](doc/cmfb_amp_layout.png)

The pictures are written from the GDS by tools/layout_png.py (`make pictures`). The figures in this
table come from `signoff run` on each configuration at commit f8bcbd0.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input at 0.9 V common mode, from a 1 kohm differential source |
| outp, outn | output | Differential output at 0.9 V common mode, into 1 pF per side; held at vss in PD |
| pd | input | Power-down, active high, CMOS levels of vdd, no clock |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

The figures come from `signoff run signoff/gmc_lpf2.toml` at commit f8bcbd0 (SIGNOFF PASS), and
the CI runs of commits 9fc25b6 and 0931e23 on clean clones printed the same table. The runs had gm_cell and
cmfb_amp extracted from their layouts and cgm_bias and sf_buffer on their schematics,
over the five locked corners: tt (1.8 V, 27 C), ss_cold and ss_cold_lowrc (1.62 V, -40 C, high and
low passives), ff_hot (1.98 V, 85 C, low passives) and ff_hot_highrc (1.62 V, 85 C, high passives).
"Worst" is the figure closest to its limit, at the corner named. The sign-off's own table marks each
row "met on the schematic" because cgm_bias and sf_buffer have no layout yet; the netlists of its
runs, the 30 offset samples among them, hold gm_cell and cmfb_amp as extracted.

| Row | Limit | Worst | Corner | Range over corners | Status |
|---|---|---|---|---|---|
| HD3, 200 mVpp differential at 1 MHz | at most -40 dBc | -50.79 dBc | ss_cold | -67.45 to -50.79 | met |
| Gain at 1 MHz, tt | -0.5 to 0.5 dB | -0.280 dB | tt | | met |
| Gain at 1 MHz | -1 to 1 dB | -0.315 dB | ss_cold | -0.315 to -0.275 | met |
| -3 dB cutoff, untrimmed | 3.5 to 6.5 MHz | 3.597 MHz | ff_hot_highrc | 3.597 to 6.333 (4.764 at tt) | met |
| Wake-up from PD | at most 2 us | 0.833 us | ss_cold | 0.433 to 0.833 | met |
| Active supply current | at most 0.8 mA | 0.481 mA | tt | | met |
| Power-down current | at most 2 uA | 0.496 uA | ff_hot | | met |
| Output level in PD | at most 20 mV | 0.0012 mV | ss_cold_lowrc | | met |
| Node-1 CM loop phase margin | at least 55 deg | 61.5 deg | ss_cold_lowrc | 61.5 to 65.5 | met |
| Output CM loop phase margin | at least 55 deg | 57.1 deg | ss_cold_lowrc | 57.1 to 62.4 | met |
| Bias start-up after PD falls | at most 1 us | 0.664 us | ss_cold | 0.247 to 0.664 | met |
| Bias after a 20 us supply ramp, over live | 0.95 to 1.05 | 1.00 | tt | | met |
| Model HD3 against transistors, tt | at most 3 dB | 0.18 dB | tt | | met |
| Two-tone IIP3 from the model, tt (stretch) | printed | 2.47 dBV | tt | | measured |
| Output offset, 3 sigma of 30 samples at tt (stretch) | -15 to 15 mV | 8.1 mV | tt | | met |

Our own rows live in the same configuration, each with its reason, and are judged in the same run:

| Own row | Limit | Worst | Corner | Range over corners | Status |
|---|---|---|---|---|---|
| wake_margin: wake-up from a long power-down | at most 1.5 us | 0.833 us | ss_cold | 0.433 to 0.833 | met |
| wake_cm_peak: highest output CM after PD falls | at most 1.2 V | 0.908 V | ss_cold_lowrc | 0.892 to 0.908 | met |
| wake_duty: slowest wake after sleeps of 100 ns, 1, 3 and 10 us | at most 1.5 us | 0.833 us | ss_cold | 0.433 to 0.833 | met |
| duty_cm_peak: highest output CM over those wakes | at most 1.2 V | 0.908 V | ss_cold_lowrc | 0.892 to 0.908 | met |
| cmfb_pm_min_int: node-1 loop, least distance from 180 deg with gain | at least 45 deg | 60.4 deg | ff_hot | 60.4 to 63.6 | met |
| cmfb_pm_min_out: output loop, the same | at least 45 deg | 58.1 deg | ss_cold_lowrc | 58.1 to 62.6 | met |
| cm_kick_settle: settling within 1 mV after 30 and 300 mV CM kicks | at most 1 us | 0.912 us | ss_cold | 0.513 to 0.912 | met |
| noise_out: output noise, 10 kHz to 10 MHz (.noise estimate) | at most 200 uV rms | 147.9 uV | tt | | met |
| hd3_design: HD3 at 200 mVpp | at most -50 dBc | -50.79 dBc | ss_cold | -67.45 to -50.79 | met |
| idd_design: active supply current | at most 0.6 mA | 0.481 mA | tt | | met |

The same run prints what a designer needs beside each row. Node 1 and the output sit at 890.4 to
907.2 mV (hd3 bench, n1cm_mv and outcm_mv); the amplifier's low DC gain leaves this spread, which
follows the tail-to-load ratio of gm_cell over the corners. rdy rises 0.30 to 0.51 us after PD falls,
and at that moment node 1 sits at 0.885 to 1.008 V and the outputs at 0.782 to 0.858 V (wake bench).
Neither opened CM loop passes 180 degrees with gain above one at any corner (cmfb_loop, n180_int and
n180_out); the node-1 loop crosses over at 2.5 to 4.3 MHz and the output loop at 4.0 to 6.7 MHz.
The least margin over Vdsat of any tail, load or cascode of gm_cell over the tone is 78.1 mV (the
node-2 loads at ss_cold) and of any tail 97.7 mV (ff_hot), from the hd3_headroom diagnostic deck on
the schematic at the five corners, and every device of cmfb_amp keeps at least 52 mV
(cmfb_headroom, schematic). After a wake with no
tone, the output CM stays at 891.4 mV at ss_cold and 891.9 mV at ss_cold_lowrc from 5 to 60 us,
with no ringing (wake_long diagnostic deck, schematic).

The two planted faults on the start-up injector are caught in the same run, and so is the planted
fault in gm_cell's layout (tests/faults/gm_cell_degeneration_one_source.patch, a strap that joins
the two pair sources so the pair runs undegenerated), which puts the cutoff at 16.7 to 38.9 MHz over
the five corners and fails the cutoff row (doc/notes/gm_cell_degeneration_one_source.rst). The
planted layout fault tests/faults/gm_cell_pair_crossed.patch (one half of each input device on the
other input) fails the LVS of `signoff run signoff/gm_cell.toml`.

doc/crossings.txt holds the runs at the temperatures and supply that the locked corners leave out,
made on the second cut (`make crossings`). They were not rerun on the third cut; they come again
once cgm_bias and sf_buffer are drawn, and their two open targets stay in signoff/pending.

A few findings stay open, each with its attempts in doc/design_notes.rst and a row in
signoff/pending:

- With the output loop opened, the node-1 CM loop is positive at DC, because each gm_cell's shared
  tail turns its input common mode into output current. Longer tails raised the tail's CM resistance
  far too little and slowed the wake, and a tail cascode, which cures it in a scratch cell, does not
  fit in the tail's headroom at ss_cold. The closed loops are stable with margin and the CM kicks
  settle at every corner.
- The two crossing targets of the second cut (node-2 cascode headroom at ss_cold_lowrc moved to 85 C,
  and the cutoff at ff_hot moved to -40 C) are not rerun yet.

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
the transistors'. The figures below come from the model bench at tt in the run at commit f8bcbd0
(transistors with gm_cell and cmfb_amp extracted):

| Figure | Transistors | Model |
|---|---|---|
| HD3, 200 mVpp at 1 MHz | -59.42 dBc | -59.60 dBc (0.18 dB apart) |
| Gain at 1 MHz | -0.280 dB | -0.241 dB |
| Cutoff | 4.764 MHz | 4.739 MHz |

The fitted alpha1 are 46.8 to 48.3 uS and alpha3 -18.6 to -19.2 uA/V^3, the buffer gain 0.843 with a
cubic term of -0.0016 V^-2, C1 and C2 4.34 and 2.21 pF per side, and the fitted tau 132 ns. The
two-tone IIP3 at 1.9 and 2.1 MHz is 2.47 dBV (one tone's rms at the input), from 100 mVpp tones with
IM3 at -63.1 dBc. The shared tail traded linearity for noise: the same figure was 7.39 dBV on the
second cut. The records of HD3 against level and the two-tone sweep are in doc/model_records.txt
(`make records`, on the fit of that run).

## Noise

doc/noise.txt holds a .noise estimate at tt, ss_cold and ff_hot (`make noise`, gm_cell and cmfb_amp
extracted, from an ideal source, at commit 6c67300, whose circuits are those of f8bcbd0). At tt the
output noise from 10 kHz to 10 MHz is 147.9 uV rms (276 on the second cut), and the input-referred
density is 45 nV/sqrt(Hz) at 100 kHz and 46 nV/sqrt(Hz) at 1 MHz. The SNR at the 200 mVpp test
level is 53.3 dB. HD3 reaches -40 dBc at 532 mVpp on the transistors at tt, so the dynamic range
from that level over the output noise is 61.8 dB. The fixed PMOS loads and the degeneration halves
now make most of the noise, and the shared tail none of its differential part. The own row noise_out
holds the estimate at tt to 200 uV rms.

## Set-up

The project needs `signoff`, the project's sign-off command, installed on this machine with its own
manual (`signoff help`). It also needs xschem, ngspice, OpenVAF, Magic, Netgen, KLayout, the sky130A
PDK under `$PDK_ROOT`, and Python 3 with NumPy, Matplotlib and pytest. The last line of `signoff run`
is the verdict, and only SIGNOFF PASS is signed off. The filter's run and the runs of the two drawn
cells end in SIGNOFF PASS.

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
on each configuration in signoff/, and prints the pending list. It took 640 s (about 11 minutes) on
an 8-core machine, in the run of commit 0931e23 on a clean clone with an empty HOME (879 s for
9fc25b6 on a busier machine), and every configuration ended in SIGNOFF PASS. The model bench and the duty bench take the longest.

## Status

Every row of the specification is built and met at the five corners, with gm_cell and cmfb_amp
drawn and extracted, and the model within 0.2 dB of the transistors. Every own row of the third cut
is met too. cgm_bias and sf_buffer are not drawn yet, and the capacitor trim is not built.
signoff/pending lists those, the node-1 loop that is positive at DC with the output loop opened,
and the two crossing targets that wait for the rerun on the whole extracted filter.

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
