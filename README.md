# gmc_lpf2

gmc_lpf2 is a fully differential second-order Gm-C low-pass channel filter for SKY130, built as a hard
macro for a duty-cycled receiver. It sits between the mixer and the baseband ADC, drives the ADC
sampler (1 pF per side), and wakes from power-down to a settled linear state in well under 2 us. The
filter is a Butterworth biquad of four identical transconductors. Each is an NMOS differential pair
linearized by source degeneration, with one res_high_po resistor between the two sources. A
constant-gm reference biases everything from a resistor of the same type, so Gm tracks 1/R and the
cutoff follows 1/(RC) without a trim. One pin, PD, powers the macro down with no clock.

This is the second cut. The transconductor (gm_cell) and the common-mode feedback amplifier
(cmfb_amp) are drawn in Magic, and every filter bench runs them from their extracted layouts. The
bias (cgm_bias) and the output buffer (sf_buffer) are simulated from their schematics with estimated
wire loads. A Verilog-A model of the filter (model/gmc_lpf2.va) is fitted to the transistors by the
model bench and drops in where the macro stands. The datasheet is doc/datasheet.rst.

## Block diagram

```
                      vref = input CM (2 x res_high_po from inp/inn)
                        |                                  |
inp/inn --[gm_in ]--+-- node1: C1 to vss --[gm_int]--+-- node2: C2 to vss --[sf_buffer]--+-- outp/outn
          [gm_fb ]--+        |                [gm_q  ]--+                                |    1 pF each
              ^        [cmfb_amp] senses node1     ^        [cmfb_amp] senses outp/outn   |
              +---------------- outp/outn, crossed -+------------------------------------+
cgm_bias: pdb, vbn, vbp to every block
```

| Block | Cell | What it does | Block figure at tt (block bench, schematic) |
|---|---|---|---|
| Bias | cgm_bias | Beta-multiplier constant-gm reference with cascoded 40/4 mirrors, a start-up injector, PD clamps and the PD inverter | unit currents move 0.27% (tail) and 0.34% (load) from 1.62 to 1.98 V (cgm_bias_supply) |
| Transconductor | gm_cell | Degenerated lvt pair with one res_high_po between the sources; tails and fixed loads mirror local diodes of their own length; cascoded PMOS loads, 80% fixed and 20% on cmc | Gm = 100.2 uS, 83.6 uA a cell (gm_cell_dc) |
| CM feedback | cmfb_amp | Folded amplifier: lvt sense pairs into a cascoded branch that drives cmc, with an RC zero near 0.5 MHz on its fy source; PMOS pull-up on cmc in PD | 53.4 dB DC gain, 19.2 uA (cmfb_amp_dc) |
| Output buffer | sf_buffer | Native NMOS source followers with drain switches and output clamps for PD | gain 0.842, 138 MHz into 1 pF (sf_buffer_gain) |

Each block figure comes from `make sim BENCH=NAME CORNER=tt`, which runs the block bench of that
name from benches/ on the schematic netlists.

The leaf cells are wired xschem schematics in xschem/, and the .sch files are their source. The
levels above them (the two integrators, the capacitors, the input CM divider, the two switches that
park node 1 at the input CM in PD, and the wire loads between blocks) are hand-written SPICE in
spice/gmc_lpf2.spice.

## Layout

layout/gm_cell.tcl and layout/cmfb_amp.tcl are short Magic scripts that place the kit's generated
devices and draw each wire; `make layout` builds build/gds/CELL.gds from them. The input pair of
gm_cell is common-centroid (M1A M2A M2B M1B) with dummies, the two degeneration halves stand side by
side, and the tails and loads are interdigitated. The sense pairs of cmfb_amp are common-centroid
with dummies. Each drawn cell has a configuration of its own that checks DRC (KLayout's deck and
Magic's full rules), LVS and one row on the extracted cell.

| Cell | Area | Configuration | Row on the extracted cell |
|---|---|---|---|
| gm_cell | 7933 um2 | signoff/gm_cell.toml | HD3 of the filter, -59.34 dBc worst (ss_cold), SIGNOFF PASS |
| cmfb_amp | 4327 um2 | signoff/cmfb_amp.toml | output CM loop margin, 63.15 deg worst (ff_hot), SIGNOFF PASS |

![gm_cell](doc/gm_cell_layout.png)

![cmfb_amp](doc/cmfb_amp_layout.png)

The pictures are written from the GDS by tools/layout_png.py (`make pictures`). The figures in this table come from the CI runs of `signoff run` on each configuration.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input at 0.9 V common mode, from a 1 kohm differential source |
| outp, outn | output | Differential output at 0.9 V common mode, into 1 pF per side; held at vss in PD |
| pd | input | Power-down, active high, CMOS levels of vdd, no clock |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

The figures come from the CI run of `signoff run signoff/gmc_lpf2.toml` with gm_cell and cmfb_amp
extracted from their layouts and cgm_bias and sf_buffer on their schematics, over the five locked
corners: tt (1.8 V, 27 C), ss_cold and ss_cold_lowrc (1.62 V, -40 C, high and low passives), ff_hot
(1.98 V, 85 C, low passives) and ff_hot_highrc (1.62 V, 85 C, high passives). "Worst" is the figure
closest to its limit, at the corner named. The sign-off's own table marks each row "met on the
schematic" because cgm_bias and sf_buffer have no layout yet; the netlists of its runs, the 30
offset samples among them, hold gm_cell and cmfb_amp as extracted.

| Row | Limit | Worst | Corner | Range over corners | Status |
|---|---|---|---|---|---|
| HD3, 200 mVpp differential at 1 MHz | at most -40 dBc | -59.34 dBc | ss_cold | -79.74 to -59.34 | met |
| Gain at 1 MHz, tt | -0.5 to 0.5 dB | -0.301 dB | tt | | met |
| Gain at 1 MHz | -1 to 1 dB | -0.361 dB | ss_cold | -0.361 to -0.284 | met |
| -3 dB cutoff, untrimmed | 3.5 to 6.5 MHz | 3.579 MHz | ff_hot_highrc | 3.579 to 6.310 (4.734 at tt) | met |
| Wake-up from PD | at most 2 us | 1.056 us | ff_hot_highrc | 0.589 to 1.056 | met |
| Active supply current | at most 0.8 mA | 0.527 mA | tt | | met |
| Power-down current | at most 2 uA | 0.458 uA | ff_hot | | met |
| Output level in PD | at most 20 mV | 0.0004 mV | ss_cold_lowrc | | met |
| Node-1 CM loop phase margin | at least 55 deg | 64.2 deg | ss_cold_lowrc | 64.2 to 66.4 | met |
| Output CM loop phase margin | at least 55 deg | 63.0 deg | ff_hot | 63.0 to 69.8 | met |
| Bias start-up after PD falls | at most 1 us | 0.676 us | ss_cold | 0.292 to 0.676 | met |
| Bias after a 20 us supply ramp, over live | 0.95 to 1.05 | 1.005 | ss_cold_lowrc | 0.998 to 1.005 | met |
| Model HD3 against transistors, tt | at most 3 dB | 0.29 dB | tt | | met |
| Two-tone IIP3 from the model, tt (stretch) | printed | 7.39 dBV | tt | | measured |
| Output offset, 3 sigma of 30 samples at tt (stretch) | -15 to 15 mV | 11.6 mV | tt | | met |

The same run prints what a designer needs beside each row. Node 1 and the output sit at 900.1 to
902.2 mV (hd3 bench, n1cm_mv and outcm_mv), the reference overshoots to at most 1.55 times its live
value on a wake (startup bench, peak_over_live), and the cutoff at ff_hot_highrc moves 0.97% between
vdd 1.62 and 1.98 V (ac bench, `--at vdd=1.98`). The least margin over Vdsat of any tail, load or
cascode over the tone is 52.6 mV at the five corners (the hd3_headroom diagnostic deck, schematic).

Both planted faults on the start-up injector are caught in the same run, and so is the planted
fault in gm_cell's layout (tests/faults/gm_cell_degeneration_one_source.patch, a strap that shorts
the two pair sources so the pair runs undegenerated), which puts the cutoff at 20.5 to 42.2 MHz over
the five corners and fails the cutoff row (doc/notes/gm_cell_degeneration_one_source.rst). The
planted layout
fault (tests/faults/gm_cell_pair_crossed.patch, one half of each input device on the other input)
fails the LVS of `signoff run signoff/gm_cell.toml`. Runs at the temperatures and supply that the
locked corners leave out are recorded in doc/crossings.txt (`make crossings`, 4 minutes 22
seconds with the seven crossings side by side, gm_cell and cmfb_amp extracted). Every row bench
holds there: HD3 at most -59.57 dBc (ff_hot_highrc at -40 C), the cutoff from 3.586 to 6.398 MHz,
the wake at most 1.16 us, both CM loops at least 62.9 degrees and start-up at most 0.75 us.

A few figures fall short of what we hold ourselves to, although every row is met. Each has its
attempts in doc/design_notes.rst:

- At ss_cold_lowrc moved to 85 C, the node-2 load cascodes keep only 3.9 mV over Vdsat over the
  tone, against the 50 mV we hold (hd3_headroom, schematic). HD3 there is -65.65 dBc.
- ff_hot moved to -40 C puts the cutoff at 6.398 MHz, 1.6% under the top of the window, where we
  hold 2%, after three recorded attempts on the cutoff's supply step. The spread of corners and
  crossings is a little wider than 2% on both ends allows.
- Both opened CM loops show a right-half-plane pole. It comes through vbp, into which each
  cmfb_amp's zero network pushes current, and with the output loop opened the node-1 loop is
  positive at DC, so the first integrator's CM leans on the output loop's gain. Two trials of a
  local node for the zero network failed; the trace and the trials are in the design notes.

- After PD falls, the output common mode rises to 1.59 V at tt and 1.94 V at ff_hot for about
  0.3 us before the loops bring it to 0.9 V (wake bench records of the same run), because node 2 leaks up to near vdd in PD and the
  followers switch on at once. Parking node 2 as node 1 is parked cut the peak at ff_hot to 1.21 V
  but slowed the wake to 1.49 us at ff_hot_highrc, so it was not taken.

These four stand in signoff/pending as the project's own rows.

## Model

model/gmc_lpf2.va is a continuous-time Verilog-A model with the macro's ports, compiled by OpenVAF
(`make model` writes build/model/gmc_lpf2.osdi). It holds the two integrator states, the four
transconductors as i = s (alpha1 v + alpha3 v^3), the buffer with its gain and cubic term, and a
wake state s that follows PD through ds/dt = ((1 - p) - s)/tau, with p a smooth function of the PD
voltage. In PD the outputs sit at vss, and awake their common mode is the input's.

The model bench (`model` in signoff/gmc_lpf2.toml, tools/model_bench.py with the decks in
benches/model/) fits it at the corner it runs. It sweeps each transconductor in place, with node 1
and node 2 held at a differential voltage by a floating source while the CM loops keep their common
modes, and fits alpha1 and alpha3 on the odd part of each transfer over the swing that the HD3 run
puts on that cell (tools/alpha_fit.py). The buffer's gain and cubic term come from the same sweep of
node 2. The AC run gives C1, C2 and node 1's loss, and the wake run gives tau. The sweeps run at
reltol 1e-5 and 1e-6 and the bench stops if a fit moves by more than 2%. The figures below come from
the model bench at tt in the run of `signoff run signoff/gmc_lpf2.toml` (transistors with gm_cell
and cmfb_amp extracted):

| Figure | Transistors | Model |
|---|---|---|
| HD3, 200 mVpp at 1 MHz | -68.95 dBc | -69.24 dBc (0.29 dB apart) |
| Gain at 1 MHz | -0.301 dB | -0.286 dB |
| Cutoff | 4.733 MHz | 4.725 MHz |
| Wake-up | 0.774 us | 0.774 us (tau 172 ns) |

The fitted alpha1 are 50.1 to 51.9 uS and alpha3 -6.68 to -6.75 uA/V^3, the buffer gain 0.842 with a
cubic term of -0.0015 V^-2, and C1 and C2 4.67 and 2.21 pF per side. The two-tone IIP3 at 1.9 and
2.1 MHz is 7.39 dBV (one tone's rms at the input), from 100 mVpp tones with IM3 at -72.9 dBc. The
long records on the model are in doc/model_records.txt (`make records`). HD3 on the model reaches
-40 dBc at 1035 mVpp, and the model stays within 0.8 dB of the transistors up to 400 mVpp and reads
3.2 dB low at 800 mVpp, where the fifth-order term that it leaves out (about -9.7 uA/V^5 in each
transconductor, printed by the bench) counts. The IIP3 holds at 7.24 to 7.39 dBV from 50 to 400
mVpp tones, and a 200 us record shows HD3 as the largest spur (SFDR 69.2 dB).

## Noise

A .noise estimate at tt, ss_cold and ff_hot is in doc/noise.txt (`make noise`, gm_cell and cmfb_amp
extracted, from an ideal source). At tt the input-referred density is 131 nV/sqrt(Hz) at 100 kHz
and 92 nV/sqrt(Hz) at 1 MHz, the output noise from 10 kHz to 10 MHz is 276 uV rms, and the dynamic
range for 200 mVpp is 47.9 dB. The four gm_cells make 99% of it, most of it from their tail current
sources. No row of the specification limits noise.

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
on each configuration in signoff/, and prints the pending list. It took 608 s (about 10 minutes) on
an 8-core machine, in the run of commit 64a79aa on a clean clone with an empty HOME. The model
bench takes about 4 minutes of it.

## Status

Every row of the specification is built and met at the five corners, with gm_cell and cmfb_amp
drawn and extracted, and the model within 0.3 dB of the transistors. cgm_bias and sf_buffer are not
drawn. signoff/pending holds only the project's own four rows above: the node-2 cascode headroom
and the cutoff at two crossings, the CM loops' phase rise, and the output CM excursion on a wake.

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
