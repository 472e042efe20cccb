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
wire loads. The Verilog-A model is not written yet (see Status).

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
| Model HD3 against transistors | at most 3 dB | | | | not built (pending) |
| Two-tone IIP3 from the model (stretch) | printed | | | | not built (pending) |
| Output offset, 3 sigma of 30 samples at tt (stretch) | -15 to 15 mV | 11.6 mV | tt | | met |

The same run prints what a designer needs beside each row. Node 1 and the output sit at 900.1 to
902.2 mV (hd3 bench, n1cm_mv and outcm_mv), the reference overshoots to at most 1.55 times its live
value on a wake (startup bench, peak_over_live), and the cutoff at ff_hot_highrc moves 0.97% between
vdd 1.62 and 1.98 V (ac bench, `--at vdd=1.98`). The least margin over Vdsat of any tail, load or
cascode over the tone is 52.6 mV at the five corners (the hd3_headroom diagnostic deck, schematic).

Both planted faults on the start-up injector are caught in the same run, and the planted layout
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

These three stand in signoff/pending as the project's own rows.

## Set-up

The project needs `signoff`, the project's sign-off command, installed on this machine with its own
manual (`signoff help`). It also needs xschem, ngspice, Magic, Netgen, KLayout, the sky130A PDK
under `$PDK_ROOT`, and Python 3 with NumPy and pytest. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. Today the filter's run ends in SIGNOFF OPEN, because
the rows and parts in signoff/pending are open, and the runs of the two drawn cells end in SIGNOFF
PASS.

Build the netlists and layouts and run the sign-off:

    make && signoff run signoff/gmc_lpf2.toml

Run the tests:

    make test

`make sim BENCH=hd3 CORNER=tt` runs one bench at one corner (a row bench from the configuration, a
block bench from benches/diag/diag.toml), and `make diag BENCH=hd3_headroom CORNER=tt` runs a
diagnostic deck that prints device parameters on the schematic. `make check` runs the tests and the
sign-off. CI runs .ci/run, which checks the tools, builds from source, runs `make test` and then
`signoff run` on each configuration in signoff/, and prints the pending list. It took 293 s (about 5
minutes) on an 8-core machine, in the run of commit 75137bf on a clean clone with an empty HOME.

## Status

Open items stand in signoff/pending, a row each: the Verilog-A model with its bench and the alpha
fits, the planted fault that moves a figure of the model, and the datasheet, which the next piece of
work builds; and the project's own three rows above (the cascode headroom and the cutoff at two
crossings, and the CM loops' phase rise).

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | gmc_lpf2.spice, hand-written |
| layout/ | Magic scripts of the drawn cells |
| benches/ | ngspice decks: row benches, block benches, and diagnostic decks under diag/ |
| tools/ | waveform measures (spectrum, settling), the post scripts of the benches, the layout pictures |
| signoff/ | the configurations, the copied locked limits and the pending list |
| tests/ | pytest; tests/cases for own inputs, tests/faults for planted-fault patches |
| doc/ | design review table, design notes, recorded crossings, layout pictures |
