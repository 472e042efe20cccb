Design notes
============

Each note below is a failure we met while building the filter, with its cause and the fix. The
notes up to "Bench traps" belong to the first cut. In them, figures come from ``signoff sim
signoff/gmc_lpf2.toml BENCH --corner CORNER`` on the schematic netlists unless a note says
otherwise, and where a note names a block testbench, the cell was simulated alone with a stand-in
bias, on its schematic, in a deck that was not kept in the repository. The notes after it belong to
the second cut, which redrew every leaf, drew gm_cell and cmfb_amp, and runs them extracted. Each of
those names its own runs, and its block figures come from the block benches now kept under
benches/.

Passband gain short of the typical row
--------------------------------------

The first assembly gave H(0) = -0.53 dB and a gain of -0.595 dB at 1 MHz (hd3 bench, tt), so
gain_tt missed its -0.5 dB limit. The DC gain is 1/(1 + (go1/Gm)(1 + go2/(a Gm))), and node 1 had
about 5.5 uS per side. An operating point of the whole filter at tt (a scratch deck, schematic)
showed 1.65 uS in each cell's L = 2 PMOS loads and
about 1.0 uS from the degenerated pair (5.3 uS of device gds over a degeneration factor of 5.1).
Longer loads alone helped little. In trial netlists run through the ac bench at tt, L = 4 gave
H(0) = -0.38 dB, and a longer pair on top -0.34 dB, at four times the gate area.

We cascoded the loads. Each side's fixed and cmc-controlled load now drains into a pfet_01v8_lvt
46/1 cascode, whose gate comes from a 3/6 PMOS diode fed with 5 uA from vbn inside gm_cell, so the
cell's ports are unchanged. The cascoded load reads 0.06 uS at tt (ac bench print go_load_us), H(0)
is -0.24 dB and the gain at 1 MHz -0.25 dB. The cost is 20 uA of supply current and about 0.1 V of
headroom at node 2, which the hd3 bench watches at 1.62 V (gain and HD3 at ss_cold and
ff_hot_highrc).

Q below Butterworth after the cascode
-------------------------------------

With the capacitors sized from the hand calculation, the response at half the cutoff was 0.42 dB below H(0)
against 0.26 dB for a Butterworth response, which puts Q near 0.665. The parasitic share of C1 and
C2 is not the planned one, and node 2 sits lower than expected (see below). C2 went from 2 x 20 x 20
to 2 x 22.2 x 22.2 um of MIM and C1 to 4 x 24 x 24 um, which gives -0.266 dB at half the cutoff
and f3db = 4.69 MHz at tt. The ac bench prints this shape figure as shape_half_db.

Node 2 sits lower than expected
-------------------------------

We expected node 2 one native Vgs above 0.9 V, near 1.26 V. In the sf_buffer block testbench the nfet_03v3_nvt follower at
50 uA has a Vgs of only 0.11 to 0.28 V across the corners, and in the filter node 2 sits at 1.01 to 1.16 V over the five
corners (hd3 bench print n2cm_mv). This leaves more room for the cascoded loads than expected. In the same testbench, at L = 0.5 the native
device has a negative Vth and a high gds, so it is drawn at L = 0.9, the longest length its model
bins cover.

Buffer drain switch leaking in PD
---------------------------------

In the sf_buffer block testbench, a pfet_01v8 drain switch of 5/0.15 leaked 158 nA at ff_hot with Vgs = 0. At L = 0.35 it leaks
12 pA and still drops only 34 to 50 mV at 50 uA, so the switch is 10/0.35.

Common-mode balance of the first integrator
-------------------------------------------

In the CM loop block testbench at tt, with a 48/2 fixed load each side sourced about 1.7 uA more
than its tail, which put node 1 about
30 mV high. The fixed load went to 46/2 and cmfb_amp got a 6/2 PMOS beside its output diode, which
raises its gain from 0.85 to 1.23. A gain of 2 cut the output loop's margin to 51 degrees, so we
stopped at 1.23. In the filter (hd3 bench, five corners) node 1 and the output now sit within
20 mV of 0.9 V.

Slow bias start-up behind the vbp load
--------------------------------------

In the cgm_bias block testbench, with the mirror gates of the whole filter (stood in by 8 pF) on
the loop's own PMOS gate, the reference took 1.6 us to settle. cgm_bias now has separate output branches for vbn and vbp, so the
loop sees only its own devices. The same cell first overshot on vbp and then settled slowly, and
its detector oscillated at ff_hot with a single long pull-down. A 40/2 detector, a weaker 0.42/1
injector and four 0.42/15 devices in series fixed both. An nfet_01v8 of 0.42/20 gives NaN in the
kit model at ss and -40 C, so the series devices are L = 15.

Device currents drifting under trapezoidal integration
------------------------------------------------------

In the cgm_bias block testbench, device currents drifted by 1 to 3% for microseconds while every node voltage
was steady. The drift follows the kit's body resistor network (rbodymod) and goes away with
``.options method=gear``, which the startup deck sets. The hd3 deck sets gear as well.

Common-mode loop read at too high a frequency
---------------------------------------------

After the cascode the node-1 CM loop has 65 dB of DC gain, so its phase at 1 kHz is already -23
degrees. The cmfb_loop deck gives a margin only when the low-frequency phase is within 30 degrees of
zero, which guards against a loop of the wrong sign, so the sweep now starts at 10 Hz.

A dead reference must still give a figure
-----------------------------------------

Our first start-up measure gave no value for a run that never settles. The sign-off counts a missing
value as an error and not as a caught fault, so the planted fault on the injector was not caught.
The startup post script now reports the whole time it watched after PD fell (22.5 us) when the
reference never settles. That is a lower bound, and it fails the 1 us row. See
startup_injector_removed.rst for the recorded run.

Cutoff margin at the slow ends
------------------------------

With tt centred at 4.69 MHz the cutoff spans 3.51 MHz (ff_hot_highrc) to 6.22 MHz (ss_cold_lowrc)
in ``signoff run signoff/gmc_lpf2.toml``, a ratio of 1.77. The cutoff budget allowed 0.77 to 1.33
times typical. The row is met, but with 0.3% to spare at ff_hot_highrc, and the recorded crossing of
ss_cold at 85 C (doc/crossings.txt) reads 3.504 MHz. This is left for the corner work.

Rows that a dead filter could pass
----------------------------------

The active current, PD current, PD level and offset rows have only an upper bound, and HD3 is a
ratio, so a filter that never woke would have met them. The supply and pd decks now print their
figures only when the differential output carried the 200 mVpp tone (0.15 to 0.25 V peak to peak)
while awake, the offset deck only when the output common mode is within 100 mV of 0.9 V, and the
hd3 post script refuses a fundamental outside a factor of 4 of the source. With the start-up
injector removed (tt, schematic), the supply, hd3 and offset benches give no figure.

Bench traps
-----------

Four slips in writing the decks cost runs, and each was fixed where it stood. A ``meas`` in a
control block does not take ``par()`` expressions, so the decks build ``let`` vectors and measure
those. A measure made in one AC plot is not visible from the next, so the cmfb_loop deck closes each
loop's figures before it runs the next loop. A deck parameter named ``ln`` is read as the
logarithm and breaks the kit's subcircuits, and ``.if`` in a deck upsets the kit's parameter
parsing, so neither is used.

The folded CMFB amplifier
-------------------------

cmfb_amp is now the folded amplifier of the plan. Two lvt pairs (senp against vref over tail_a,
senn against vref over tail_b) fold into a PMOS-cascoded branch. The sense drains meet at fx and the
vref drains at fy. A wide-swing NMOS mirror below turns the two branches into one output, cmc. When
the sensed CM rises, the sense side takes more current out of fx, the mirror sinks less and cmc
rises, which weakens the controlled loads of the gm_cells. The loop is therefore negative.

A high DC gain and a low gain at the crossover are both needed, because each loop already holds one
integrator (C1 or C2 with its cascoded loads). We get both from MPY, the fy source. Its gate (gs)
sits on vbp through RZ (4 x 0.35/48.5 res_high_po, about 180 kohm) and on cmc through CZ (a 30 x 30
um MIM, 1.8 pF). Below the zero of RZ and CZ, near 0.5 MHz, MPY is a vbp source like MPX, the
output is cascoded and the amplifier gains about 50 dB. Above it, MPY acts as a diode on cmc through
MCY, so the gain falls to 2 gm(pair) / gm(MPY), about 0.6. The cmc pole (gm of MPY over the gate
load of the four cmc devices) then stays far above the crossover. In PD both ends of CZ sit at vdd
(cmc through MPD, gs with vbp), and awake they differ by a few millivolts.

Every branch takes its current from a vbn or vbp device (the tails and the cascode bias are quarter
units), so every path stops at an off device in PD and MPD holds cmc at vdd. The pd pin is not used.
The vcp diode MBP shares the 0.7 um length of the cascodes it biases, and MBN gives the mirror
0.15 V over Vdsat. ``signoff sim benches/diag/diag.toml cmfb_amp_dc --corner tt --schematic``
gives the amplifier alone, biased by cgm_bias and loaded by two gm_cells:

.. list-table::
   :header-rows: 1

   * - Figure (cmfb_amp_dc, tt, schematic)
     - Value
   * - DC gain from the sensed CM to cmc, largest slope
     - 53.3 dB
   * - Gain at 1 Hz, small signal at the balance point
     - 50.3 dB
   * - Gain at 5 MHz
     - -4.1 dB
   * - Sensed CM at which cmc reaches vbp, less vref
     - 1.24 mV
   * - Current from vdd
     - 19.3 uA

Both loops come from ``signoff sim signoff/gmc_lpf2.toml cmfb_loop --corner C`` on the schematic,
and the output CM from the hd3 bench (print outcm_mv) of the same configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Node-1 loop: DC gain, crossover, margin
     - Output loop: DC gain, crossover, margin
     - Output CM
   * - tt
     - 105.2 dB, 2.35 MHz, 75.5 deg
     - 78.3 dB, 4.10 MHz, 72.1 deg
     - 901.2 mV
   * - ss_cold
     - 102.5 dB, 1.44 MHz, 77.2 deg
     - 78.3 dB, 2.58 MHz, 80.3 deg
     - 900.4 mV
   * - ff_hot
     - 98.8 dB, 3.52 MHz, 71.1 deg
     - 70.0 dB, 5.86 MHz, 65.8 deg
     - 901.9 mV
   * - ss_cold_lowrc
     - 104.0 dB, 2.63 MHz, 74.1 deg
     - 76.7 dB, 4.46 MHz, 74.8 deg
     - 900.1 mV
   * - ff_hot_highrc
     - 94.3 dB, 1.93 MHz, 76.7 deg
     - 71.0 dB, 3.31 MHz, 73.0 deg
     - 901.7 mV

The output loop had 27 to 30 dB of DC gain with the old two-pair amplifier. Node 1 sits within
0.1 mV of the output CM at every corner in the same hd3 runs. The least Vds - Vdsat over the tone
of the tails, sources, cascodes and mirror of both amplifiers is 52 mV, on MPY at ff_hot_highrc
(``signoff sim benches/diag/diag.toml cmfb_headroom --corner ff_hot_highrc --schematic``).

The drawn cell
--------------

layout/cmfb_amp.tcl places the kit's generated devices in four rows beside a channel of met3
verticals, one per net. From the bottom, the rows hold the sense pairs between two dummies (DUML,
MSA, MRA, MRB, MSB, DUMR, common-centroid for the sense and the reference devices) with the tails
and the bias sinks, then the output mirror and its cascodes, then the folding cascodes with MBP and
MPD, then the folding sources with MBNP. Each of MPX, MPY, MCX, MCY, MNBX, MNBY, MNCX and MNCY is
split in two fingers and placed X Y Y X. Every device keeps its generated guard ring, and neighbours
share the ring between them. Sources on vdd or vss go straight to their ring, and a met1 rail runs
along the rings of each row. RZ stands in four segments beside the channel, and CZ sits at the left,
its met3 bottom plate joined to the cmc vertical and its top plate led over met4 to gs. The inner
nets (tail_a, tail_b, fx, fy, xm, nx, ny, gs, vcp, vcn) are labelled as well, so the extracted
netlist keeps their names for probing. ``signoff run signoff/cmfb_amp.toml`` ends in SIGNOFF PASS
(KLayout and Magic DRC clean, LVS matched, 4327 um2).

With cmfb_amp extracted and the other leaves on their schematics, a scratch copy of
signoff/gmc_lpf2.toml with the cmfb_amp layout key gives (``signoff sim CONFIG cmfb_loop --corner
C``; the output-loop column equals the cmfb_pm_out row of the cmfb_amp run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Node-1 loop: crossover, margin
     - Output loop: crossover, margin
   * - tt
     - 2.36 MHz, 74.8 deg
     - 4.12 MHz, 70.3 deg
   * - ss_cold
     - 1.46 MHz, 77.0 deg
     - 2.62 MHz, 78.7 deg
   * - ff_hot
     - 3.53 MHz, 70.0 deg
     - 5.85 MHz, 63.8 deg
   * - ss_cold_lowrc
     - 2.66 MHz, 73.5 deg
     - 4.50 MHz, 72.9 deg
   * - ff_hot_highrc
     - 1.93 MHz, 75.9 deg
     - 3.31 MHz, 71.3 deg

A high-gain amplifier alone cannot close these loops
----------------------------------------------------

Our first idea was a plain folded cascode with its dominant pole at cmc. The node-1 loop then has
two integrators and little margin. In a scratch copy of the cmfb_loop deck (tt, schematic) with a
linear stand-in for cmfb_amp, a gain of 1 above a series 10 kohm and 5 pF on cmc gave only 43
degrees, and the same zero placed low enough for 62 degrees asked for 20 to 40 pF. The zero had to
move to a high-impedance node, which is why CZ couples cmc to the gate of MPY and RZ isolates that
gate from vbp.

PMOS cascode pressed at the fast corners
----------------------------------------

With the cascodes and their 0.42 um vcp diode both 1 um long, the folding cascode MCY kept only
24 mV over Vdsat at ff_hot, and a 0.5 um cascode under the same diode went 47 mV into triode (scratch
operating-point deck of the filter, schematic). Shorter devices put vcp lower at the fast corners,
but only when the diode shares the cascode's length. Both are now 0.7 um long, and the least margin
over the tone is 83 mV on the cascodes and 52 mV on the sources at the five corners (cmfb_headroom
diagnostic deck).

Loop phase read inside the amplifier's integrating range
--------------------------------------------------------

With the new amplifier the cmfb_loop deck gave no node-1 margin at tt, because its phase at 10 Hz
was -45.8 degrees and the sign guard wants 30 degrees at most (``signoff sim signoff/gmc_lpf2.toml
cmfb_loop --corner tt``, schematic). Below the zero the amplifier integrates down to a few hertz.
The sweeps now start at 0.01 Hz, where the phase is -0.05 degrees at tt, and the DC gains are read
there.

MIM unit too large for the generator
------------------------------------

CZ was first 32 x 32 um, but the kit's cap_mim_m3_1 generator draws at most 30 um a side, and LVS
then found 900 um2 in the layout against 1024 in the schematic. CZ is now 30 x 30 um. The zero moved
from about 0.45 to 0.5 MHz, and the schematic margins fell by 1.6 degrees at most (cmfb_loop, five
corners).

Wake-up slowed by the zero
--------------------------

The wake bench now reads 0.78 us at tt and 1.21 us at ss_cold on the schematic (0.50 to 1.21 us
over the five corners, and 1.02 us at most over the recorded temperature crossings), where the old
amplifier gave 0.24 to 0.43 us in CI. In a scratch copy of the wake deck (tt, schematic), node 1
starts from 1.79 V in PD, falls to 0.89 V and overshoots to 1.24 V within 0.2 us of PD falling.
During that excursion gs runs up to 73 mV away from vbp, so RZ moves the charge on CZ, and the
integrator then relaxes with RZ CZ, about 0.3 us. The output CM is still 15 mV off 0.6 us after PD
falls, which the 10 mV wake criterion counts. A smaller CZ shortens the tail (24 x 24 um gave
0.66 us at tt and 0.99 us at ss_cold) but cut the output-loop margin at ff_hot to 62.2 degrees
(20 x 20 um: 58.3), and a longer RZ slowed the wake-up. We kept 30 x 30 um. The row holds with
0.79 us to spare, and with cmfb_amp extracted ss_cold reads 1.24 us (scratch configuration above).
A gentler bias start-up would shrink the excursion that the integrator stores.

Larger sense pairs tried for the CM spread
------------------------------------------

``signoff sim signoff/gmc_lpf2.toml offset --corner tt --samples 30`` gives an output CM spread of
6.46 mV (sigma) with the 2/1 sense devices, against 11 mV before. Sense devices of 4/2 gave 5.24 mV
but cost 3.5 degrees of output-loop margin at ff_hot (66.6 to 63.1, cmfb_loop, schematic, with CZ
still 32 x 32 um), because the larger gates load the outputs and slow the pair. We kept 2/1.

Reference current moving with supply
------------------------------------

The first cgm_bias was a plain beta multiplier with L = 2 PMOS mirrors. The diode devices sat at
their own Vgs while M4, M2 and the two output copies took whatever the supply left them, so
channel-length modulation moved the reference with vdd. In the cgm_bias_supply block bench on the
previous netlist (commit 4acdabb, ``signoff sim benches/diag/diag.toml cgm_bias_supply --corner C
--schematic``) a tail unit rose 7.1% at tt and 9.6% at ss_cold between 1.62 and 1.98 V. The ac bench
at ff_hot_highrc moved the cutoff from 3.511 to 3.585 MHz over the same supply step.

We redrew the loop with cascodes on every mirror. Each diode branch carries a res_high_po of
2.85/210 in series, so the cascode gate sits one I R drop (about 0.2 V) beyond the mirror gate, as
in a self-biased wide-swing mirror. M3 and M4 then see the same Vds, the copies into vbn and vbp see
it too, and no extra branch or bias net is needed. The drop is a fixed multiple of the drop on R_B,
which is the Vgs difference of M1 and M2, so the headroom it gives follows the Vdsat of the mirrors
across the corners. The mirrors went to 40/4 and the PMOS cascodes to 40/2, and R_B went from 88 to
83.5 um so that the tail current at tt and 1.8 V stays where it was (cutoff 4.687 MHz at tt in the
ac bench, 4.690 before). The tightest device is MC3 at ff_hot, 29 mV over its Vdsat, and every other
mirror and cascode keeps at least 50 mV at the five corners (benches/diag/cgm_bias_headroom.sp). MC3
leaving saturation would only shift the Vds of M3, which moves the reference a little but not with
the supply. The recorded crossing ss_cold at 85 C, the lowest cutoff outside the locked corners, now
reads 3.521 MHz in the ac bench (``--at temp=85``) against 3.504 MHz in doc/crossings.txt.

.. list-table:: Tail unit change from 1.62 to 1.98 V, cgm_bias_supply bench, schematic
   :header-rows: 1

   * - Corner
     - Tail unit at 1.62 V (uA)
     - Tail unit change (%)
     - Load unit change (%)
   * - tt
     - 9.42
     - 0.27
     - 0.33
   * - ss_cold
     - 6.14
     - 0.43
     - 0.54
   * - ff_hot
     - 14.19
     - 0.25
     - 0.31
   * - ss_cold_lowrc
     - 9.60
     - 0.35
     - 0.44
   * - ff_hot_highrc
     - 8.62
     - 0.25
     - 0.30

The ac bench at ff_hot_highrc now reads 3.512 MHz at 1.62 V and 3.547 MHz with ``--at vdd=1.98``, a
move of 0.99%. Most of what is left is not the bias. A scratch copy of the ac deck with cgm_bias
replaced by two ideal current sources (the 1.62 V unit currents, not kept in the repository) moved
0.95% over the same step, so the bias now adds about 0.04%. The rest follows the core's own node
capacitance and conductance, and it will change with the redrawn gm_cell.

The new cell draws 39 uA at tt, as before. The old copies' extra current, however, had set the ratio
of the vbp unit to the vbn unit. Taking the midpoint of the two supply levels at tt, that ratio went
from about 1.044 to 1.019 (cgm_bias_supply bench, previous and new netlists), so the CM loops start
from a different balance. In the hd3 bench the output common mode moved from 894.8 to 887.1 mV at tt
and reads 877.8 mV at ss_cold.

Wake-up overshoot of the reference
----------------------------------

The old injector (0.42/1) stayed on until the detector saw vbp fall, and by then it had pushed the
loop far past its live point. Reading the reference as the bias cell's supply current, the startup
bench gave a peak of 5.1 to 7.4 times the live value over the five corners (previous netlist), and
every tail and sink followed it.

The injector is now 0.42/6 and pulls pcas instead of loop_p. It sources a few microamps, well under
the live reference, so the loop can only be pushed part of the way while vbp slews. The startup
bench (five corners, schematic) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - peak_over_live
     - t_start_us
     - ramp_ratio
   * - tt
     - 1.56
     - 0.62
     - 1.00
   * - ss_cold
     - 1.78
     - 0.75
     - 1.00
   * - ff_hot
     - 1.31
     - 0.47
     - 1.00
   * - ss_cold_lowrc
     - 1.42
     - 0.65
     - 1.00
   * - ff_hot_highrc
     - 1.32
     - 0.64
     - 1.00

The price is start-up time. The old cell settled in 0.14 to 0.18 us, and the wake bench now reads
0.45 us (ff_hot) to 0.92 us (ss_cold) against 2 us. A 0.42/4 injector starts 0.08 us sooner at
ss_cold but peaks at 2.0 times live there (trial netlist in the startup bench). The injector is
strongest against the reference at a high supply and low temperature, so the crossings at -40 C peak
higher than the locked corners: 2.24 at ff_hot, 2.08 at ff_hot_highrc and 2.07 at tt (startup bench,
``--at temp=-40``). A 0.42/8 injector holds them to 2.04 but slows ss_cold to 0.82 us, and we kept
0.42/6.

Cascode length against start-up time
------------------------------------

The slow part of the wake is the pcas node settling through R_P, and pcas carries the gates of the
three PMOS cascodes, so its time constant grows with the square of their length while the supply
rejection grows only linearly. With 80/4 cascodes the cutoff moved 0.98% but start-up took 1.05 us
at ss_cold, which fails its row. With 40/2 cascodes and 20/2 mirrors start-up took 0.57 us at
ss_cold but the cutoff moved 1.01% (both trial netlists, startup and ac benches). 40/4 mirrors with
40/2 cascodes meet both. Note that a larger gate load on vbp, for example bigger gm_cell loads,
lengthens the kick and the wake, since the detector waits for vbp.

Benches on an extracted core
----------------------------

The hd3 and ac decks read vdsat and gds inside gm_cell, and the startup deck read the reference as
the drain current of M3. Extraction renumbers devices, so those reads would void the runs on a drawn
core. The row decks now read node voltages and port currents only. The startup deck instantiates
gmc_lpf2_core with a 0 V source into its vdd_bias pin and takes the reference from that current. The
gds prints moved to benches/diag/ac_loads.sp, and the hd3 headroom prints to the gm_cell
diagnostics.

The supply current also shows the PD inverter charging pdb on the falling edge, a spike of about 120
uA for under a nanosecond at tt. The startup post script therefore takes the peak of a 10 ns running
mean, which counts such a spike by its charge (5 to 7 uA in a dead cell, see
startup_injector_removed.rst).

A filter that passes nothing
----------------------------

The ac deck gave a cutoff for any response that crossed its own H(0) minus 3 dB, so a dead or
shorted filter could still read a cutoff. It now gives f3db_mhz only when H(0) is within 1 dB of 0
dB. The offset deck guarded only the output common mode. It now sends two periods of the 200 mVpp
tone after the wake and gives vos_mv only if the output carried 0.15 to 0.25 V peak to peak, and the
common mode is still checked. With the start-up injector removed (tt, schematic) the offset deck
reads a tone of 2.6 uV and gives no figure. The 3 sigma offset over 30 samples at tt reads 23.5 mV
with the new bias, against 27.8 mV before.

gm_cell redrawn: cascode bias, offset and headroom
--------------------------------------------------

The redrawn gm_cell keeps the degenerated lvt pair (2 x 15/1 a side, 2 x 2.85/61 res_high_po) and
changes the current sources around it. Each side's three tail units are 12.5/2 and mirror a local
12.5/2 diode that a 20/2 PMOS at vbp feeds with 10 uA, so the L = 2 tails copy a device of their own
length. The fixed loads are 96/4 and mirror a local 40/4 diode fed by a 6/1 vbn unit, and the cmc
loads stay 12/2. The cascodes are 184/0.5, and vcasc comes from a 0.7/0.5 diode at 5 uA (the
cascode's own length at 45 times its current density). The local branches add 25 uA a cell. Unless
a line says otherwise, the figures below come from ``signoff sim signoff/gmc_lpf2.toml BENCH --corner
CORNER`` or from ``make diag BENCH=NAME CORNER=CORNER``, on the schematic netlists.

The six estimated wire loads of the old sheet were dropped, since the drawn cell gets its wiring
from extraction and LVS refuses ideal elements. They were 5 fF on tail_p and on tail_n, 2 fF on
center, 3 fF on loadn and on loadp, and 3 fF on vcasc.

Load cascodes out of saturation at node 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The old vcasc came from a 3/6 diode at about 15 times the density of the 46/1 cascode, which gave
the load far more than its Vdsat and left the node-2 cascodes -5 mV (ss_cold_lowrc) and -43 mV
(ff_hot_highrc) over the tone. A replica at the cascode's length fixes the split, but node 2 has
little room in total. At ss_cold_lowrc moved to 85 C the loads carry 42 uA and node 2 sits at
1.11 V (hd3 bench print n2cm_mv). An operating point there (scratch deck) puts the Vdsat of the
12/2 cmc loads at 0.22 V, so the load side and the cascode have about 0.12 V of margin to share
over the tone. The cascode went to 184/0.5 to bring its Vdsat down to 0.1 V. The
hd3_headroom diagnostic gives the least Vds - Vdsat over the tone of every device of a kind in the
four cells:

=========================  =======  ===========  =========  ========  ============
Corner                     Tails    Fixed loads  cmc loads  Cascodes  Buffer sinks
=========================  =======  ===========  =========  ========  ============
tt                         147 mV   84 mV        75 mV      331 mV    724 mV
ss_cold                    160 mV   61 mV        52 mV      197 mV    762 mV
ff_hot                     119 mV   103 mV       97 mV      434 mV    682 mV
ss_cold_lowrc              135 mV   65 mV        58 mV      136 mV    754 mV
ff_hot_highrc              175 mV   74 mV        60 mV      193 mV    705 mV
ss_cold_lowrc at 85 C      103 mV   96 mV        94 mV      24 mV     695 mV
=========================  =======  ===========  =========  ========  ============

The crossing (``--at temp=85``) still misses 50 mV on the node-2 cascodes of gm_int and gm_q. The
replica's voltage is the difference of two Vsg at a 45:1 density ratio, and from -40 to 85 C it grows
faster than the Vdsat of the cmc loads. A split that keeps the cmc loads 50 mV clear at ss_cold
leaves the hot crossing's cascodes short, and one that helps the crossing drops ss_cold below 50 mV.
In trial netlists we also put a resistor in the replica's source (its drop grows 1.65 times from
ss_cold_lowrc to the crossing, against 1.43 times for the cmc load's Vdsat), tied the cascode bulk
to its source (the split did not change), and widened the cmc loads to 16/1.4, which moved
their gm 42% away from what cmfb_amp is designed against. The HD3 row there reads -68.6 dBc
(hd3 bench, ss_cold_lowrc at 85 C).

The tail Vdsat at tt is 113.6 mV (hd3_headroom print tail_vdsat_mv), under the 0.115 V budget.

Offset of the first integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset stretch row read 27.8 mV at 3 sigma, mostly from the 46/2 fixed loads and the 3 x 6/1
tails. We gave both about four times the area at the same W/L. Degenerating the loads with
res_high_po was left out, because node 2 has no room for the resistor drop at the hot crossing
(see above). Each attempt ran the offset bench at tt with 30 samples:

=======  =====================================================================  ========  ==========================
Attempt  Change                                                                 3 sigma   Run
=======  =====================================================================  ========  ==========================
1        tails 3 x 12/2 a side from a local diode, fixed loads 96/4 from a      10.8 mV   trial netlist, scratch copy
         local 40/4 diode, 46/1 cascode                                                   of the configuration
2        fixed loads 120/3.5, cmc loads 14/1.75, 184/0.5 cascode, for headroom  13.5 mV   trial netlist, as above
3        committed cell: 96/4 and 12/2 loads, 12.5/2 tails, 184/0.5 cascode     10.6 mV   ``signoff sim
                                                                                          signoff/gmc_lpf2.toml
                                                                                          offset --corner tt
                                                                                          --samples 30``
=======  =====================================================================  ========  ==========================

Attempt 2 was worse because the wider loads and cmc devices have more gm per microampere. In the
committed cell sigma is 3.46 mV and the row is met. The output common mode spreads with sigma
17 mV over the same samples (11 mV before), since each cell now has its own bias diodes, so the
common-mode current error of a cell no longer tracks its neighbours. The folded cmfb_amp must
hold that.

Block figures, cutoff and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gm_cell_dc bench (``signoff sim benches/diag/diag.toml gm_cell_dc --corner tt --schematic``)
gives Gm = 100.8 uS at tt, 10.06 uA of differential output current at 100 mV, and 84.3 uA of
supply current for the cell. An operating point of the filter at tt (scratch deck) gives the cmc
loads 52.4 uS and 107 fF of gate capacitance, against 52.2 uS and 100 fF in the old cell.

The new cascodes and finger counts change the capacitance on nodes 1 and 2, so C1 and C2 were
re-sized to put the cutoff near the window's geometric centre. C1 is now 4 x 23.5 x 23.5 um and C2
2 x 21.8 x 21.8 um per side. The ac bench gives 3.64 MHz
(ff_hot_highrc), 3.71 (ss_cold), 4.82 (tt), 6.34 (ss_cold_lowrc) and 6.36 MHz (ff_hot), about 2%
inside the window at both ends before extraction.

The short cascode raises the load's output conductance (ac bench print go_load_us 0.44 uS at tt,
0.06 before), so the gain at 1 MHz is now -0.31 dB at tt and -0.354 dB at ss_cold (hd3 bench).
The supply row reads 0.515 mA at tt (0.42 before). HD3 is -58.9 dBc at ss_cold, the worst of the
five corners, and both CM loops keep at least 61.0 degrees (cmfb_loop, ff_hot). In the whole
``signoff run signoff/gmc_lpf2.toml`` on the schematic, wake-up takes at most 0.27 us
(ff_hot_highrc), although the local bias diodes now charge the load and cascode gates, and the PD
current is 0.29 uA at ff_hot.

gm_cell layout
--------------

layout/gm_cell.tcl places the kit's generated devices in four rows and draws every wire. From the
bottom: the tail row (a dummy, MT1A, MT2A, MT1B, the MTB diode, MT2B, MT1C, MT2C, a dummy) with the
two vbn sinks at its end, the input pair as M1A M2A M2B M1B with a dummy at each end, the two
cascodes with the vcasc diode, and the load row (MC1, MP1 and MP2 split in halves as ABBA, MC2,
then the two bias diodes). The degeneration halves stand upright at the left, side by side, with
center joined across their tops. Every device keeps the generator's own guard ring, and the ring's
metal picks up vss or vdd. Source and drain strips reach metal2 bars through via1, and metal3
risers join the rows. The dummies are shorted to vss, so LVS drops them.

``signoff run signoff/gm_cell.toml`` ends in SIGNOFF PASS: no DRC error in KLayout's deck or in
Magic's full rules, an LVS match of 24 devices and 9 ports, and the hd3 row with gm_cell extracted.
The cell is 7912 um2 and its wiring adds 531 fF (figures gm_cell.area_um2 and gm_cell.wiring_fF
of that run). The planted fault tests/faults/gm_cell_pair_crossed.patch, which puts the gates of
M1B and M2B on the other input, is caught by lvs:gm_cell.

===============  =========================================
Corner           HD3 with gm_cell extracted (hd3 row)
===============  =========================================
tt               -70.83 dBc
ss_cold          -58.78 dBc
ff_hot           -81.63 dBc
ss_cold_lowrc    -65.52 dBc
ff_hot_highrc    -69.11 dBc
===============  =========================================

With gm_cell extracted and the other leaves on their schematics, the filter's cutoff reads 4.75 MHz
at tt, 3.67 (ss_cold), 6.27 (ff_hot), 6.24 (ss_cold_lowrc) and 3.60 MHz (ff_hot_highrc). The
recorded crossings give 3.58 MHz for ss_cold at 85 C and 3.67 MHz for ff_hot_highrc at 1.98 V.
These come from a copy of ac.sp without its device prints, run through a scratch copy of
signoff/gmc_lpf2.toml that adds gm_cell's layout key (neither file is kept). In the same setting
the offset bench gives 13.4 mV at 3 sigma over 30 samples (10.6 mV on the schematic). Each run
draws its own samples, and the extracted cell has one device per finger, so the two sets differ.

Four slips in the script cost runs:

- The gate bar first ran 0.03 to 0.23 um above the device, while the generator's gate contacts
  reach 0.005 to 0.255 um. After the GDS was read back, the 5 nm steps next to each gate tap showed
  up as metal1 spacing errors in both decks. The bar now covers the contacts from the device edge
  to 0.26 um above it.
- The load row at an 11.3 um pitch broke the 1.27 um nwell spacing. It is now 12.5 um.
- A riser landed 0.06 um from a via1 on the same metal2 bar, which leaves a notch. Every riser
  now sits on a via1 of the strip it serves.
- A gm_cell.mag left in build/gds by an earlier run was loaded and drawn over, and the save then
  failed with an empty GDS. The script deletes it before it loads the cell.

Wake-up after the bias, amplifier and gm_cell repairs
-----------------------------------------------------

Two changes bring the wake row back. Node 1 is parked at vref in PD by two nfet_01v8_lvt switches of
1/0.15 (xpre1p and xpre1n in spice/gmc_lpf2.spice, gate on pd), and the vbp output branch of
cgm_bias is three times stronger (M8 60/2, MC7 24/1, M7 24/4). The branch keeps its current density,
so vbp and every unit current stay where they were. It costs two more units, 20 uA at tt.
cmfb_amp and its layout are unchanged.

Unless a line says otherwise, the figures in this note come from ``signoff sim
signoff/gmc_lpf2.toml BENCH --corner CORNER`` with the configuration of this branch after the merge
of main, so gm_cell and cmfb_amp run extracted and the other leaves on their schematics. "Schematic"
marks runs with ``--schematic``.

What the row read after the merges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both repairs and the redrawn gm_cell merged, and before the two changes, the wake row read
1.58 us at tt, 1.54 (ss_cold), 1.08 (ff_hot), 1.09 (ss_cold_lowrc) and 1.53 us (ff_hot_highrc). The
cmfb_loop bench gave node-1 margins of 53.4 (ss_cold) to 56.7 degrees (ff_hot) and output-loop
margins of 59.7 to 62.3 degrees, so cmfb_pm_int failed at ss_cold and ss_cold_lowrc.

A probe copy of the wake deck (scratch, same netlists, not kept) shows where the time goes. Its
times count from the start of the run, and PD falls at 0.5 us. At tt node 1 floats to 1.71 V in PD.
After PD falls, cmfb_amp saturates and slews it down for about 0.7 us. While it is saturated, gs
runs away from cmc and RZ charges CZ, so the integrator winds up. Node 1 then undershoots to 0.70 V
at 1.6 us with gs 55 mV below cmc (3 mV below at rest), and the output CM is back inside 10 mV only
at 2.1 us. At ss_cold node 1 floats to 0.78 V, but vbn leads vbp by about 0.1 us. In the redrawn
gm_cell the fixed loads follow vbn (MND feeds load_bias) and the tails follow vbp (MPT feeds
tail_bias), so the loads come up first and push node 1 to 1.00 V at 0.95 us. The amplifier saturates
again and winds up in the other direction.

The opened CM loops also show a phase that rises above its DC value (phase_peak in cmfb_loop), the
sign of a right-half-plane pole. vbp carries MPT in all four gm_cells, MPX in both amplifiers and,
through RZ, the gate of MPY, so we read the slow path as common-mode current fed back through vbp. A
stiffer vbp shrinks it. With the vbp branch tripled, the node-1 margin at ss_cold goes from 53.4 to
65.5 degrees and the output loop at ss_cold and ss_cold_lowrc no longer shows the rise. In trial
netlists run through cmfb_loop, four units took the rise out of the output loop at all five corners
but left it in the node-1 loop and added about one degree, and a vbn branch of three units (M5 and
MC5 120 wide, M6 18/1) left the node-1 rise as it was at ss_cold and tt. So the node-1 loop has a
second slow path that we did not trace then, and we stayed at three units on vbp alone. The later
note "The phase rise of the opened CM loops, traced" finds that path: it is vbp itself, through
each amplifier's RZ.

Trials
~~~~~~

The first trials ran before the merge of main (gm_cell on its schematic, cmfb_amp extracted), in
scratch copies of the wake run with ideal switches standing in for the PD switches. Each row gives
the wake time over the five corners:

.. list-table::
   :header-rows: 1

   * - Trial (scratch copy of the wake run, ideal switches)
     - Wake over five corners
   * - node 1 at vref in PD, nothing else
     - 0.62 to 1.49 us (ss_cold)
   * - the same, vbn slowed by 0.5 pF to vss
     - 0.73 to 1.33 us (ss_cold)
   * - the same, vbn slowed by 2 pF
     - 1.51 to 2.84 us (ss_cold_lowrc)
   * - node 1 at vref, vbp branch 1.5, 2 or 3 times stronger
     - 0.54 to 0.94, 0.96 and 1.02 us
   * - node 1 at vref, vbp branch doubled, cmc held at vbp until the start-up detector settles
     - 0.66 to 1.01 us

Slowing vbn helped the ss corners a little and slowed the others, and a larger capacitor made every
corner slower. Holding cmc at vbp opens the loop for the whole start-up, and node 1 then drifts
wherever the bias transient leaves it. An ideal hold of cmc and gs at vbp until a fixed time was
worse still (up to 4.5 us at ss_cold). Before the gm_cell merge we also tried a quarter of RZ during
start-up (ideal switch), and node 1 then overshot to 1.47 V at ss_cold.

We chose three units over two for the loops. On the schematic, with the vbp branch doubled, the
output loop at ff_hot kept 61.7 degrees, and with three units 62.6 (cmfb_loop, ff_hot, schematic).
The PD switches matter less for the worst corner but remove a start that leakage sets. Without them
and with the tripled branch, the extracted runs give 0.59 to 0.94 us, but the schematic runs give
1.52 us at ss_cold against 1.34 us with them.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake (us)
     - Wake, schematic (us)
     - Node-1 margin (deg)
     - Node-1 margin, schematic
     - Output margin (deg)
     - Output margin, schematic
   * - tt
     - 0.54
     - 0.86
     - 65.2
     - 65.9
     - 65.0
     - 66.4
   * - ss_cold
     - 1.01
     - 1.34
     - 65.5
     - 65.9
     - 70.2
     - 71.3
   * - ff_hot
     - 0.83
     - 0.91
     - 63.5
     - 64.6
     - 60.9
     - 62.6
   * - ss_cold_lowrc
     - 0.84
     - 0.99
     - 64.1
     - 64.7
     - 67.1
     - 68.3
   * - ff_hot_highrc
     - 0.65
     - 1.07
     - 66.2
     - 67.0
     - 65.1
     - 66.5

.. list-table::
   :header-rows: 1

   * - Corner
     - t_start_us
     - peak_over_live
     - Live reference (uA)
     - n1cm_mv
     - outcm_mv
   * - tt
     - 0.43
     - 1.10
     - 58.99
     - 901.2
     - 901.2
   * - ss_cold
     - 0.63
     - 1.41
     - 38.86
     - 900.4
     - 900.4
   * - ff_hot
     - 0.40
     - 1.00
     - 88.41
     - 901.8
     - 901.8
   * - ss_cold_lowrc
     - 0.49
     - 1.10
     - 60.51
     - 900.1
     - 900.1
   * - ff_hot_highrc
     - 0.46
     - 1.00
     - 53.48
     - 901.6
     - 901.6

The start-up figures come from the startup bench and the CM levels from the hd3 bench. Note that
peak_over_live is taken over a live value that now holds the two extra units. The wake row at the
temperature crossings (``--at temp=85`` at tt, ss_cold and ss_cold_lowrc, ``--at temp=-40`` at tt,
ff_hot and ff_hot_highrc) reads 0.62 to 1.21 us, the highest at ss_cold_lowrc and 85 C, and
ff_hot_highrc at 1.98 V reads 0.53 us.

The PD current is 0.46 uA at ff_hot (pd bench) and the supply current 0.529 mA at tt (supply bench).
``signoff sim signoff/gmc_lpf2.toml offset --corner tt --samples 30`` gives 11.6 mV at 3 sigma, and
every sample carries the tone and settles its output CM between 888 and 911 mV. ``signoff run
signoff/gmc_lpf2.toml --only faults`` still catches both injector faults, and ``signoff run
signoff/cmfb_amp.toml`` ends in SIGNOFF PASS with the output loop at 61.1 to 70.4 degrees (cmfb_amp
extracted, the rest on schematics). The whole ``signoff run signoff/gmc_lpf2.toml`` ends in SIGNOFF
OPEN, and model_hd3 is the only row that fails, as the pending list says.

The cutoff at ff_hot_highrc reads 3.584 MHz at 1.62 V and 3.623 MHz with ``--at vdd=1.98``, a move
of 1.08%, which misses the 1% we hold. The same runs before the two changes gave 3.584 and 3.622 MHz
(1.07%), so the step came with the merged gm_cell. The bias units move 0.25% (tail) and 0.30% (load)
over the same supply step (``signoff sim benches/diag/diag.toml cgm_bias_supply --corner
ff_hot_highrc --schematic``), as before, and the rest lies in the core. Part of it is the tail
feeder MPT in gm_cell, a 20/2 PMOS without a cascode whose drain sits one Vgs above vss, so its Vds
follows the supply. On the schematic the ac bench moves the cutoff from 3.628 to 3.667 MHz (1.05%),
and with MPT at 40/4 and the vbp diode M8 at 120/4 to keep the mirror matched, from 3.621 to
3.653 MHz (0.90%, trial netlists). MPT belongs to gm_cell, so we left both as they are.

The cutoff's supply step and the tail feeder's length
-----------------------------------------------------

MPT in gm_cell is now 30/3 and the vbp diode M8 in cgm_bias 90/3, so the diode is still three MPT
units and vbp keeps its current density. MPT's drain sits one Vgs of MTB above vss, so its Vds
follows the supply, and the longer channel lowers its output conductance. The layout
of gm_cell places MPT at 15/3 with two fingers in the load row, and nothing else in the cell moved.

Unless a line says otherwise, the figures come from ``signoff sim signoff/gmc_lpf2.toml BENCH
--corner CORNER`` on this branch, with gm_cell and cmfb_amp extracted and the other leaves on their
schematics. "Schematic" marks runs with ``--schematic``.

Attempts
~~~~~~~~

We tried three ways. Each row gives the cutoff at ff_hot_highrc at 1.62 V and with ``--at
vdd=1.98`` (ac bench), and the wake time at ss_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cutoff, 1.62 / 1.98 V (MHz)
     - Step
     - Wake at ss_cold (us)
   * - MPT 40/4, M8 120/4, extracted
     - 3.5762 / 3.6090
     - 0.92%
     - 1.55
   * - MPT 40/4, M8 120/4, schematic
     - 3.6208 / 3.6534
     - 0.90%
     - 0.55
   * - cascode MPTC 48/0.5 on vcasc, schematic
     - 3.5930 / 3.6221
     - 0.81%
     - 1.59
   * - the same, extracted
     - not run
     - not run
     - 1.62
   * - cascode MPTC 48/0.5 on its own diode MBT 0.42/1, schematic
     - 3.6139 / 3.6419
     - 0.78%
     - 1.52
   * - MPT 30/3, M8 90/3, schematic
     - 3.6232 / 3.6576
     - 0.95%
     - not run
   * - MPT 30/3, M8 90/3, extracted (kept)
     - 3.5788 / 3.6135
     - 0.97%
     - 0.68

The first attempt meets the step but misses the wake. Its vbp carries four times the gate area, in
M8 and in the four MPTs, so vbp falls about 0.05 us later after PD. A probe copy of the wake deck
(scratch, ss_cold, not kept) shows that the loads then come up before the tails and push node 1 to
1.20 V, and the CM loops take 1.55 us to settle (extracted). On the schematic the same change gave
0.55 us, because node 2 and the output float to other levels in PD, so we judge the wake row only on
the extracted runs. The row also read 1.14 us at ss_cold_lowrc and 0.98 us at ff_hot_highrc.

The cascode leaves vbp alone, but it squeezes MPT. With its gate on vcasc, MPT keeps only
Vsg(MB) - Vsg(MPTC), about 0.2 V at ss_cold, and the tails lose about 5% (idd_op from 483 to 469 uA
at ff_hot_highrc, schematic). A second diode (MBT 0.42/1 with a 3/1 sink on vbn, 5 uA) gave MPT
0.40 V, but the tails still ran about 3% below the fixed share of the loads. cmc1 then settles
22 mV higher and the CM loops ring longer. With MPT widened to 20.6 to make that up, the wake deck's
reference copy came out of its operating point with the output CM at 0.59 V and the row failed, so
we dropped the cascode.

Results with MPT 30/3
~~~~~~~~~~~~~~~~~~~~~

The step at ff_hot_highrc is 0.97% (3.5788 to 3.6135 MHz). ff_hot at -40 C and 1.98 V (``--corner
ff_hot --at temp=-40 --at vdd=1.98``) reads 6.398 MHz and ss_cold_lowrc 6.310 MHz, against 6.41 and
6.30 MHz before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake (us)
     - Node-1 margin (deg)
     - Node-1 margin, schematic
     - Output margin (deg)
     - Output margin, schematic
     - HD3 (dBc)
     - n1cm_mv
     - outcm_mv
   * - tt
     - 0.77
     - 65.3
     - 66.0
     - 65.9
     - 67.2
     - -68.95
     - 901.2
     - 901.2
   * - ss_cold
     - 0.68
     - 65.6
     - 66.1
     - 69.8
     - 70.9
     - -59.34
     - 900.3
     - 900.3
   * - ff_hot
     - 0.89
     - 64.3
     - 65.1
     - 63.0
     - 64.5
     - -79.74
     - 902.2
     - 902.2
   * - ss_cold_lowrc
     - 0.59
     - 64.2
     - 64.8
     - 66.9
     - 68.1
     - -66.36
     - 900.1
     - 900.1
   * - ff_hot_highrc
     - 1.06
     - 66.4
     - 67.1
     - 66.4
     - 67.7
     - -66.77
     - 901.8
     - 901.8

The worst wake moved from ss_cold (1.01 us) to ff_hot_highrc (1.06 us), which is 0.05 us over the
1 us we aimed for and well inside the 2 us row. The gain row reads -0.28 to -0.36 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_start_us
     - peak_over_live
     - Least headroom (mV)
   * - tt
     - 0.52
     - 1.22
     - 84.3
   * - ss_cold
     - 0.68
     - 1.55
     - 52.6
   * - ff_hot
     - 0.29
     - 1.00
     - 103.5
   * - ss_cold_lowrc
     - 0.56
     - 1.22
     - 58.2
   * - ff_hot_highrc
     - 0.34
     - 1.00
     - 73.4

Start-up comes from the startup bench and the headroom from ``make diag BENCH=hd3_headroom
CORNER=C`` (schematic). The smallest margin is the trim loads of the second integrator at ss_cold.
The PD current is 0.46 uA at ff_hot (pd bench), the supply current 0.527 mA at tt (supply bench),
and ``--samples 30`` at tt gives an offset of 11.6 mV at 3 sigma. ``signoff run signoff/gm_cell.toml``
ends in SIGNOFF PASS, and ``signoff run signoff/gmc_lpf2.toml --only faults`` still catches both
injector faults.

Loop margin read as 415 degrees
-------------------------------

When the repaired gm_cell first met the folded cmfb_amp, the cmfb_loop bench printed pm_int_deg =
415.4 and pm_out_deg = 420.7 at tt, and both rows passed. The unwrapped loop phase rose from 0 at
0.01 Hz to +90 degrees by 1 kHz and reached +235 and +241 degrees at crossover, so the opened loops
had a right-half-plane pole near 30 Hz, and 180 plus that phase is no margin. The closed loops were
stable, because the Nyquist plot circles -1 once the other way, and the true margins were 55.4 and
60.7 degrees. The bench now takes the phase lag from its DC value, the long way round when the phase
has risen, and prints phase_peak_int and phase_peak_out so that the rise shows. The same run then
gave 53.4 degrees at ss_cold, which failed the row until the vbp branch of cgm_bias was made three
units strong (see the wake-up note above).

Cutoff centred on the extracted core
------------------------------------

With gm_cell and cmfb_amp extracted and every change above merged, the cutoff reads 3.579 MHz at
ff_hot_highrc and 6.310 MHz at ss_cold_lowrc (``signoff run signoff/gmc_lpf2.toml``, ac bench), which
is 2.2% and 2.9% inside the window, with 4.734 MHz at tt. The recorded crossings (doc/crossings.txt)
add ff_hot moved to -40 C at 6.398 MHz, 1.6% under the top, and ss_cold moved to 85 C at 3.586 MHz,
2.5% over the bottom. The highest and lowest of all these are 1.788 apart, while 2% on both ends of
3.5 to 6.5 MHz allows 1.785, so no scaling of C1 and C2 puts every case 2% inside. Centring on all
of them would give about 1.9% at both ends and take the locked corners under 2%. We kept the
capacitors that the gm_cell work set (C1 4 x 23.5 x 23.5 um, C2 2 x 21.8 x 21.8 um per side), which
holds the five corners over 2% and leaves the ff_hot crossing at 1.6%. The rest of the spread is
the kit's R and C corners with the resistor's tempco, and only a capacitor trim, which later work
adds, takes it out.

The top crossing pairs ff devices and low passives with 1.98 V, so the part of the spread that the
design owns is the cutoff's move with supply. The attempts on it, each recorded in the notes above:

=======  ===========================================================  ==========================  ===================
Attempt  Change                                                       Cutoff move, ff_hot_highrc  ff_hot at -40 C
                                                                      1.62 to 1.98 V
=======  ===========================================================  ==========================  ===================
1        first cut: plain beta multiplier, L = 2 mirrors              2.1%                        6.374 MHz, centred
                                                                                                  2% low (schematic)
2        cgm_bias mirrors cascoded, 40/4 with 40/2 cascodes           1.07 to 1.08%               6.41 MHz (extracted)
3        gm_cell tail feeder MPT 30/3, vbp diode M8 90/3              0.97%                       6.398 MHz (extracted)
=======  ===========================================================  ==========================  ===================

The spread of corners and crossings went from 1.819 in the first cut (6.374 over 3.504 MHz) to
1.788. A trial MPT at 40/4 moved the cutoff 0.90% on the schematic, which would take about 0.1% off
the top crossing, far from the 0.4% it lacks. The ``make crossings`` run that made doc/crossings.txt
now gives, with gm_cell and cmfb_amp extracted, 6.398 MHz at ff_hot moved to -40 C (1.6% under
6.5 MHz), 6.121 MHz at ss_cold_lowrc moved to 85 C, 3.586 MHz at ss_cold moved to 85 C, 3.689 MHz
at ff_hot_highrc moved to -40 C, 4.773 and 4.629 MHz at tt at -40 and 85 C, and 3.614 MHz at
ff_hot_highrc at 1.98 V. The wake there reads 0.64 to 1.16 us, the highest at ss_cold_lowrc moved
to 85 C. The run took 4 minutes 22 seconds, with the seven crossings side by side.

Node-2 cascodes at the hot crossing, after the later changes
------------------------------------------------------------

The hd3_headroom diagnostic deck (``make diag BENCH=hd3_headroom CORNER=ss_cold_lowrc`` with
``--at temp=85``, schematic) now gives the node-2 cascodes of gm_int and gm_q 3.9 mV over Vdsat at
the ss_cold_lowrc crossing moved to 85 C, against 24 mV when the gm_cell note above was written. The
stronger vbp branch and the longer tail feeder raised the tail current there (the supply bench reads
0.806 mA at that crossing), and node 2 sits at 1.119 V (hd3 bench print n2cm_mv). HD3 there is
-65.65 dBc and the gain -0.296 dB, so the row holds with room, but the 50 mV that we hold over the
tone is missed after the three attempts recorded above. At the five locked corners every tail,
load and cascode keeps at least 52.6 mV (the node-2 cmc loads at ss_cold).

The phase rise of the opened CM loops, traced
---------------------------------------------

The cmfb_loop bench shows the phase of both opened CM loops rising above its DC value (phase_peak
near 247 degrees at crossover), the sign of a right-half-plane pole in the loop with the other
blocks as they are. The diagnostic deck benches/diag/cm_loop_trace.sp repeats the double injection
with one net held to AC ground at a time by a 1 F capacitor, which leaves the operating point alone
(``signoff sim benches/diag/diag.toml cm_loop_trace --corner tt,ss_cold,ff_hot,ss_cold_lowrc,ff_hot_highrc
--schematic``). Rise is phase_peak less phase0, and margin is 180 plus the lag from phase0, as the
row bench takes it:

.. list-table:: Opened CM loops with one net held, schematic
   :header-rows: 1

   * - Corner
     - Node-1 loop: rise, margin
     - vbp held
     - vbn held
     - Output loop: rise, margin
     - vbp held
   * - tt
     - 247.4, 66.0
     - 0.0, 70.7
     - 247.5, 66.0
     - 248.2, 67.2
     - 0.0, 70.9
   * - ss_cold
     - 249.8, 66.0
     - 0.0, 70.8
     - 249.8, 66.1
     - 0.0, 70.9
     - 0.0, 75.4
   * - ff_hot
     - 245.4, 65.1
     - 0.0, 69.3
     - 245.4, 65.1
     - 247.3, 64.4
     - 0.0, 67.0
   * - ss_cold_lowrc
     - 246.8, 64.8
     - 0.0, 69.3
     - 246.8, 64.9
     - 0.0, 68.1
     - 0.0, 71.9
   * - ff_hot_highrc
     - 248.3, 67.1
     - 0.0, 72.0
     - 248.3, 67.2
     - 248.8, 67.6
     - 0.0, 71.4

Holding vbp takes the rise out of both loops at every corner and adds 3 to 5 degrees; holding vbn
changes nothing. In cmfb_amp the zero resistor RZ runs from MPY's gate gs to vbp, and CZ from gs to
cmc, so each amplifier pushes s CZ times its output swing into vbp, whose impedance is the 1/gm of
the vbp diode in cgm_bias. vbp feeds the tail feeders of all four gm_cells and MPX of both
amplifiers, so that current reaches both integrators' common modes. In a trial netlist in which
RZ ran to an ideal source at vbp's operating point (1.136 V at tt), the node-1 loop read 70.7 and the
output loop 70.9 degrees with no rise, the same as the vbp hold.

The same deck also opens the output loop (cmc2 held) while it measures the node-1 loop. The node-1
loop's DC phase is then 179 degrees at every corner: without the output loop the first integrator's
common mode feeds itself back positively, through the common-mode transconductance of the cells
(node 1 up, gm_int's tails draw more, node 2 and the output go down, gm_fb's tails draw less, node
1 goes further up). The node-1 loop is therefore stable only while the output loop has gain, which
fits the slow state with the output CM at 0.59 V that a trial netlist of the supply-step work woke
into.

Two trials gave RZ a stiff node of its own in each cmfb_amp (trial netlists, a scratch copy of the
configuration with a changed cmfb_amp netlist; not kept):

- A local 7.5/3 PMOS diode, fed by a 1.5/1 NMOS from vbn at the vbp diode's current density, for RZ
  alone, with MPX still on vbp. The rise left both loops (71.0 to 73.9 and 68.2 to 75.4 degrees),
  but MPY no longer matched MPX: 6.73 against 7.10 uA at tt and 3.31 against 4.19 uA at ss_cold.
  The output CM sat at 910 mV at tt and the filter lost its signal at ss_cold (gain -8.11 dB, hd3
  bench).
- The same diode for both MPX and MPY (at 5/2, then 7.5/3). MPX and MPY matched again, the rise
  stayed out and the CM sat within 2.4 mV of 0.9 V at tt, ff_hot and ff_hot_highrc, but at ss_cold
  and ss_cold_lowrc the woken filter ran a common-mode relaxation oscillation: the output CM jumped
  between 0.59 and 1.24 V for the whole 60 us of the long wake run (benches/diag/wake_long.sp on
  the trial netlist), while the committed netlist holds its output CM between 900.2 and 902.1 mV
  from 5 to 60 us at the five corners (``signoff sim benches/diag/diag.toml wake_long --corner
  ... --schematic``).

Our reading, which no run here tests further, is that vbp, through the amplifiers' zero network,
is what holds the cross-coupled common modes together at the ss corners in the committed design, so
a fix must first give the two integrators' common modes another path to each other. We kept the committed amplifier. The rise and the positive
node-1 loop with the output loop opened stay open in signoff/pending (cm_loop_rhp_pole).

The model bench's DC sweeps
---------------------------

The first runs of the model bench (``signoff sim signoff/gmc_lpf2.toml model --corner tt``) took 17
minutes, almost all of it in the in-place DC sweeps (241, 241 and 289 points). Under the sign-off's
ngspice settings (HSPICE compatibility, ngbehavior=hsa) Newton fails at every sweep point from the
previous point's solution, at reltol 1e-4 as at 1e-6 and with or without the holding sources, and
gmin stepping then finds the point, about a second each. Raising itl2 to 500 only made each failure
longer. Outside that mode the same deck sweeps in 19 s. The sweeps now span 0.12 V (0.14 V for node
2) in 4 mV steps, a little more than the largest swing of the HD3 run (115 mV at node 2), so the
fits keep at least 24 points a side.

Output common mode during wake-up
---------------------------------

The wake records of ``signoff run signoff/gmc_lpf2.toml`` (gm_cell and cmfb_amp extracted) show the waking copy's output common mode rising well above
0.9 V before it settles: to 1.59 V at tt 0.16 us after PD falls, 1.94 V at ff_hot (vdd 1.98 V) and
1.60 V at ff_hot_highrc, above 1.0 V for 0.31 to 0.42 us (wake bench, wake.txt). At ss_cold and
ss_cold_lowrc it never passes 0.9 V. The differential output stays within its 0.1 V amplitude.

The diagnostic deck benches/diag/wake_trace.sp records the nets through the wake (``signoff sim
benches/diag/diag.toml wake_trace --corner ff_hot --schematic``). In PD nothing holds node 2, and it
leaks up to 1.944 V at ff_hot, close to vdd. The followers' drain switches close as PD falls, so the
outputs follow node 2 up at once (1.88 V 20 ns after the edge), and they stay there until the bias
comes up (vbn reaches 0.63 V 0.15 us after the edge) and the tails pull node 2 down.

One trial parked node 2 at vref in PD with two 1/0.15 lvt switches, as node 1 is parked (a trial
netlist, not kept). The output CM then peaked at 1.21 V at ff_hot (wake_trace, schematic), but the
wake row read 0.64 to 1.49 us over the five corners instead of 0.59 to 1.06 us (``signoff sim
signoff/gmc_lpf2.toml wake`` at the five corners, gm_cell and cmfb_amp extracted), because node 2 must then climb from 0.9 V to its operating level of 1.04 to 1.16 V
while the CM loops settle. The other rows held (cutoff 3.579 to 6.310 MHz, HD3 -59.34 dBc at ss_cold,
PD current 0.63 uA at ff_hot, from the ac, hd3 and pd benches run the same way). Wake-up time is the macro's main figure, and the excursion stays
within the supply, so the committed netlist leaves node 2 unparked. The excursion is stated in the
datasheet and stands in signoff/pending as an open finding.

Third cut: wake sequence, CM loops and a quieter transconductor
===============================================================

The notes below belong to the third cut. Unless a note says otherwise, its figures come from
``signoff sim signoff/gmc_lpf2.toml BENCH --corner CORNER`` with gm_cell and cmfb_amp extracted and
cgm_bias and sf_buffer on their schematics, on trial netlists that were not kept.

CM amplifier: zero network on the NMOS mirror
---------------------------------------------

Our first cure of the right-half-plane pole moved the zero network into the NMOS mirror of
cmfb_amp (MNBY's gate on its own node gn, RZ to the mirror input xm, CZ from gn to cmc). The rise
left the opened loops, but the node-1 loop kept only 46.6 degrees at 0.86 MHz and 31.6 degrees of
least distance from 180 degrees (cmfb_loop, tt, schematic), because the lag-lead step was too large
against the node integrator. Worse, the wake broke. In PD, CZ held about 1.8 V with gn near vss and
cmc at vdd. On the wake cmc fell 0.43 V and pulled gn to -0.28 V, which switched MNBY off, and the
common modes latched (node 1 low starves gm_int's tail, node 2 and the outputs rise, gm_fb pulls node
1 lower): 2.64 us at tt and 4.33 us at ss_cold (wake bench, schematic). We moved the network to the
PMOS side, returned to a local diode vbq, where both ends of CZ sit at vdd in PD. That gave wakes
of 0.45 to 0.95 us.

CM amplifier: mirror halves of unequal width
--------------------------------------------

Splitting MNBY into two 4/2 halves against an unsplit 8/2 MNBX gave the amplifier -17 mV of offset
against -3 mV unsplit (cmfb_amp_dc, tt, schematic). The two widths fall in different bins of the
kit's model. Both sides are now split into 4/2 halves, which gives 1.6 mV.

CM amplifier: DC gain against the least phase distance
-------------------------------------------------------

Without the integrating stage the amplifier's DC gain is set by MPYB, the cmc-driven source beside
MPY. A wider MPYB gives less gain and more margin at low frequency (cmfb_loop, tt, schematic): at
2 um a DC gain of 5.0 and 39.6 degrees of least distance, at 4 um 2.57 and 46.3 degrees, at 6 um 1.69
and 50.8 degrees. We kept 5/2 and doubled the sense tails, then trimmed them to 2.5/1, which gives a
DC gain of 3.2 and the node-1 loop 48 to 59 degrees of least distance over the five corners. The
kick work below later resized both.

CM amplifier: folding sources squeezed at ff_hot_highrc
-------------------------------------------------------

With MPX carrying 10 uA (vbq diode MQ 7.5/2), MPX kept only 7.3 mV over Vdsat at ff_hot_highrc
(cmfb_headroom, schematic). MQ at 10/2 cut MPX to 7.5 uA and restored 46.7 mV, but the output loop
at ff_hot then fell to 55.95 degrees with the cell extracted. Sense tails of 2.5/1 (15% less
transconductance) brought it back to 58.7 degrees.

Slow recovery after a large CM kick
-----------------------------------

In the cm_kick bench the large node-1 kick (about 340 mV) is always the slowest. After the
saturated amplifier releases, the node undershoots about 58 mV and recovers with the RZ CZ time
constant. With RZ at 180 kohm it took 1.76 us at tt (schematic). RZ at 90 kohm gave 1.09 to 1.41 us
at a cost of 4 degrees of output loop margin at ff_hot, and RZ at 135 kohm 1.45 us at tt. CZ at 24 x
24 um with RZ at 90 kohm gave 0.92 to 1.04 us at the slow corners but only 57.3 degrees on the output
loop at ff_hot on the schematic. A wider MPYB did not change the tail.

Shared tail: too little current for HD3 at ss_cold
--------------------------------------------------

The shared tail removes the tails' differential noise, but a shared-tail pair's linear range is
about I Rs + I/gm, and I Rs is smallest at ss_cold while the tail's headroom is tightest at ff_hot,
where I Rs is largest. At 15 uA a side HD3 read -44.96 dBc at ss_cold (schematic). At 20 uA a side
with a 2 x 30/1 lvt pair, whose lower Vgs buys back the drop, HD3 is -51.0 dBc at ss_cold with gm_cell
extracted, and the tail keeps 97.7 mV over Vdsat at ff_hot (hd3_headroom, schematic).

Longer tails slow the wake
--------------------------

Tails at L = 4 raise the tail's common-mode output resistance a little (160 kohm against 141 at tt,
gm_cell_dc, schematic) but the wake took 2.4 to 3.0 us at tt and 2.96 us at ss_cold (schematic). L = 3
passed on the schematic but took 2.22 us at ss_cold with gm_cell extracted, where the output CM
wandered by about 10 mV at about 0.8 MHz for over 1 us, right at the wake measure's band. Tails at
30/2 bring it to 1.03 us. Lengthening the split tails of the old cell had the same effect (0.81 to
1.63 us at tt), so the tail length itself costs the wake, most likely through a later tail start and
less damped CM loops. We did not prove this further.

Node-1 loop positive at DC with the output loop opened
------------------------------------------------------

With the output loop opened, the first integrator's common mode still feeds itself back
positively (cm_loop_trace, schematic: 178.3 degrees at DC at tt and 178.0 at ss_cold on the new
amplifier). Node 1 up makes gm_int's tail draw more from node 2, the output falls, and gm_fb's tail
draws less from node 1. Through gm_q's own tail node 2's CM resistance is about the tail's
resistance over the buffer gain, so node 1 sees a negative conductance of about one tail's CM
transconductance, some 7 uS against the 0.2 uS of its cascoded loads. The attempts:

- Tails at L = 4 and L = 8 at the same current density (scratch gm_cell, split tails): the DC phase
  stayed at 166 to 176 degrees, because the pair cascodes the tail and the node's CM resistance
  rises with it.
- The shared tail at L = 3 and L = 4: 155 and 160 kohm against 141 kohm at tt, far short of the 35
  times needed, and the wake failed (note above).
- A cascode on each tail group (40/0.5, gate on an ideal 0.75 V source in a scratch gm_cell): the
  DC phase fell to 8.4 degrees, with no rise and 65 degrees at 1.6 MHz. It does not fit in the
  cell's headroom. The shared tail sits about I Rs under the pair sources, 0.25 V at ss_cold, where
  a cascode and its unit would need about 0.3 V, and the cascode also moved cmc to 1.25 V and node 1
  to 925 mV.

The closed loops have no 180-degree crossing with gain above one at any corner (cmfb_loop n180_int
and n180_out), and the large CM kicks settle, but the node-1 loop alone is not stable without the
output loop. It stands in signoff/pending.

Holds on the weak vref
----------------------

The first wake sequence held node 1, node 2 and the outputs at vref. Every unbalanced current then
moved vref through its 47 kohm: at PD entry the gm_cells' own bias nodes keep the loads on after the
tails stop, and at the bias restart both amplifiers pull cmc down early. After a 100 ns sleep at
ss_cold this took vref, and the held outputs with it, to 1.54 V (duty bench, schematic). The node
holds now take a second divider of the input (2 x about 2.8 kohm), switched onto vhold in PD and
until rdy, and the outputs alone stay on the quiet vref, which the amplifiers compare against.

Plain switches at mid-rail
--------------------------

At ss_cold (1.62 V, -40 C) plain transmission gates barely conduct at 0.9 V, and the outputs reached
only 0.79 V by rdy (wake bench, schematic). Every hold gate is lvt (n 2/0.15, p 4/0.35). The output
amplifier's sense switches, in series with its inputs while awake, first were plain minimum devices
and put a pole in the output loop that left 44.4 degrees at ss_cold_lowrc and 54.8 at ss_cold
(cmfb_loop). As lvt switches (n 1/0.15, p 2/0.35) they leave 66.3 and 69.4 degrees.

The follower's Vgs step at release
----------------------------------

Node 2 is held at vhold but works 0.18 to 0.25 V higher, so at release the outputs dip (to about
0.66 V at ss_cold) while node 2 slews up for 0.3 to 0.5 us. Two trials that held node 2 a native Vgs
higher failed: switching the amplifier's reference made ss_cold slower (1.31 against 0.98 us), and
sensing through replica followers gave 1.73 us at ss_cold in the duty bench. Holding the outputs at
vhold was worse too (1.61 us at ff_hot_highrc). A smaller ready-timer capacitor (14 x 14 um instead
of 20 x 20) moved rdy about 0.1 us earlier and brought the slowest duty wake at ss_cold from 1.50 to
1.47 us with the second cut's gm_cell. With the shared-tail gm_cell the slowest duty wake is well
under that (README, results).

Common mode off by up to 31 mV with the low-gain amplifier
----------------------------------------------------------

After the merge of the new amplifier and the shared-tail gm_cell, the hd3 bench put the output CM at
917 to 931 mV over the five corners (``signoff run signoff/gmc_lpf2.toml``, outcm_mv), beyond the 10
mV that the amplifier is meant to hold. cmfb_amp balanced only with cmc at vbp, and its DC gain is
about 3, so any cmc away from vbp is an input offset of a third of that distance. The cells' loads
(64/4 fixed, 16/2 on cmc) need cmc 46 to 122 mV above vbp (a scratch operating-point deck,
schematic). Two ways were tried:

- Smaller loads in gm_cell, to bring the balance to cmc at vbp: 48/4 fixed centred the CM (897.8 to
  907.7 mV) but raised the cmc loads' gm and took the output loop to 48.7 degrees at ff_hot
  (cmfb_loop, cells extracted); 56/4 fixed with 12/2 on cmc gave 901 to 910 mV and 59.4 degrees.
- A replica in cmfb_amp: MPXB's gate moves from vbp to vbc, a 12/2 lvt diode fed from vbn near the
  cmc loads' own current density, so the amplifier balances where the loads need cmc. With the loads
  left at 64/4 and 16/2 the CM sits at 890 to 907 mV (hd3 bench, cells extracted).

We kept the replica, because the kick and margin work below was sized against those loads. The
spread that is left (about 16 mV across corners) follows the tail-to-load ratio of gm_cell, which
tracks imperfectly between NMOS and PMOS mirrors. More DC gain would shrink it but slows the kick
at ss_cold.

Kick recovery: saturation and the zero network
----------------------------------------------

After a 300 mV node-1 kick the amplifier sits saturated for about 0.35 us, and node 1 can only slew
back at the cmc share's 4 uA into 4.7 pF. Meanwhile RZ drains gs toward vbq, so when cmc returns gs
lands about 56 mV low, and node 1 undershoots and recovers on RZ CZ (162 ns). Trials, each on the
schematic, with the kick time at ss_cold and at ff_hot_highrc:

- The replica alone: 1.37 and 1.53 us. A lower DC gain as well (MPXB and MPYB 10/2): 1.35 and 1.51 us,
  so a lower gain alone does not shorten the tail.
- A faster zero (RZ 60 kohm, CZ 24 x 24 um, about 69 ns): ss_cold got worse (1.54 to 1.59 us).
  cmc, wound up near 1.1 V, came back slowly because the collapsed fx node starved the xm mirror, and
  node 1 overshot by more than 80 mV.
- Larger sense tails (5.5/1, then 6.5/1) and sense pairs of 4/1 pull cmc back in time: 0.90 to 0.93
  us, but the output loop fell to 54.2 degrees at ss_cold until MPXB and MPYB went to 27/2.
- More DC gain (MPX and MPY 20 to 25 um, MPXB and MPYB 10 to 17 um) held the CM within 5 to 9 mV but
  took the kick at ss_cold back to 1.11 to 1.30 us.

The kept amplifier settles the kicks in at most 0.91 us with the cell extracted.

Folding sources and MCY squeezed at ff_hot
------------------------------------------

At ff_hot vdd - cmc is only about 0.43 V. MPY at L = 2 took most of it (Vdsat about 0.27 V) and left
the cascode MCY 12 to 14 mV under Vdsat (cmfb_headroom, schematic), already on the merged netlist. The
folding sources and the vbq diode at L = 1, with vcp raised by a wider MBP (0.72/0.7), share the room
so both keep at least 52 mV. MPXB and MPYB at 30/2 left the sources 46 mV at ff_hot_highrc, so they
stay at 27/2.

The level runs of the noise report
----------------------------------

`make noise` runs the hd3 bench at five levels to find the transistors' -40 dBc input level. signoff
exits non-zero when a row is missed, and the upper levels miss the hd3 rows by design, so the first
version of the target read that as a failed simulation. The target now waits for the level run
without judging its exit status, and the report refuses a level run that left any level without its
HD3 and gain.

Own rows that a dead circuit could pass
---------------------------------------

On a last reading of the benches three own rows could pass a circuit that does not work. The least
phase distance in cmfb_loop adds 360 degrees wherever the loop gain is under one, so a loop that
never reaches a gain of one read over 360 degrees. The noise estimate of a filter that passes
nothing reads near zero. And a bias that never raises rdy leaves every node on vhold through the
kicks of cm_kick, which would read as a fast settling. cmfb_loop now prints no least distance for a
loop without gain, noise.sp prints vout_uv only when the gain at 10 kHz (output over input-referred
density) is within 0.8 to 1.2, and the kick post refuses a record in which rdy is low during the
kicks. At tt and ss_cold the figures are unchanged (cmfb_loop, noise and cm_kick benches, cells
extracted).

Repairs of the third cut
========================

The notes below belong to the repairs of the hold levels, the pair's gm Rs and the wideband noise.
Unless a note says otherwise, figures come from ``signoff sim signoff/gmc_lpf2.toml BENCH --corner
CORNER`` with gm_cell and cmfb_amp extracted and the other cells on their schematics, and trial
netlists were run through scratch configurations that were not kept.

Outputs parked on a floating vcopy
----------------------------------

In the first cut of wake_hold, vcopy was left floating in PD. It rose with node 1 (to 1.85 V at
ff_hot), and when PD fell the outputs were switched onto it and the output CM peaked at 1.34 V. vcopy
is now parked on vref in PD through an lvt 1/0.5 device, and vnode2 at vss.

Hold gates too small for the start-up currents
----------------------------------------------

The third cut's hold gates (lvt n 2/0.15, p 4/0.35) carry the cells' start-up current, up to about
150 uA, and dropped up to 100 mV at ss_cold even with ideal sources behind them. They are now 8/0.15
and 16/0.35.

vref kicked by the sense pairs
------------------------------

As the cmfb_amp tails start, their sense gates kick vref by about 50 mV either way, and vcopy follows.
A 2.2 pF MIM on vref brings vref at rdy to within 4.8 mV of its settled level.

Offset of the vcopy amplifier
-----------------------------

With L = 0.5 mirrors the Vds mismatch of the current-mirror amplifier left vcopy 13 mV under vref.
The mirrors are L = 1.

Input current from node 1 parked at vss
---------------------------------------

Parked at vss in PD, node 1 turns gm_fb's pair off and gm_in's pair fully on, and on the wake the
pair's channel charge (about 0.5 pF a side) came out of the input pins: 12.98 uA at ss_cold and
19.87 uA at ff_hot (hold_input_ua). Node 1 is now parked on vref with vcopy, which gave 4.50 and 5.03
uA.

cmc far from its level at rdy
-----------------------------

In PD each cmfb_amp pulls cmc to vdd, and during the hold cmc slews down only as fast as the
amplifier's small output current allows once vbn is live. With node 1 and the outputs on vcopy, cmc1
and cmc2 were still 194 to 238 mV high at rdy at the ss corners, and even ideal node holds gave the
same, because node 1 sat 20 to 30 mV above vref and the amplifier drove cmc against it. Each cmc is
now held during the hold on a replica of the level at which cmfb_amp balances (a 144/2 lvt diode on an
18/1 sink from vbn, twelve times the amplifier's own vbc replica at the same density). The error at
rdy fell to at most 15.7 mV.

Output dip when the buffer started at rdy
-----------------------------------------

With every other level held, the output CM still dipped to 0.835 to 0.844 V after rdy, because
sf_buffer's sinks switched on at rdy and took their current from the held outputs' charge. The
followers now run from PD falling, their outputs held on vcopy until rdy, and vnode2's replica sinks
into a res_high_po at the follower's own density, so the follower carries its working current
before the holds open. The lowest output CM after rdy is 0.883 to 0.896 V.

Model bins of pfet_01v8_lvt
---------------------------

A pfet_01v8_lvt at L = 0.15 stopped ngspice, because the kit's model has no bin below L = 0.35. Every
lvt PMOS switch is 0.35 long.

Buffer sinks: a degenerated mirror could not keep its current
-------------------------------------------------------------

The five 6/1 vbn units a side made most of sf_buffer's wideband noise. Degenerating them (5, 10 and
20 units with 2.95 to 5.2 kohm) left 24 to 56 uA in all instead of 90, because vbn is fixed and the
source resistors and body effect take the overdrive, and the buffer's bandwidth fell to 46 to 86 MHz.
The sinks are now res_high_po 1.41/84 to the sink switches (45 uA a side at 0.9 V, 4kT/R about a tenth
of the mirror's channel noise). The first length, 78 um, gave 97.4 uA. The resistor's conductance
lowers the buffer's gain from 0.843 to 0.799, and the HD3 at ss_cold moved from -50.79 to -50.49 dBc
with it on the old bias.

Offset spread after the dummy strips
------------------------------------

With the dummy strips beside the degeneration halves the offset row's 3 sigma rose from 8.1 to 9.55
mV at tt over the same 30 seeds. The old buffer on the new layout gives 9.55 mV, and the old layout
8.12 mV, so the buffer is not the cause. The extracted netlist holds two more devices, and we believe
the fixed-seed draws fall on different devices. We did not prove this further. The whole run on the
final circuits, whose bias cell holds more devices again, reads 6.9 mV.

rdy on the bias overshoot and the settled-current detector
----------------------------------------------------------

The third cut's ready timer rose 0.30 to 0.51 us after PD fell, while the reference was up to 24%
above its live value. The detector that replaced it compares the two laws of the beta multiplier at
the same loop_n, so it needs no clock and no stored reference: a copy of the M2 branch (M_rb on R_B)
against copies of M1 scaled 6% up and 4% down. It was built in steps, and each step met a failure:

- With a slow replica diode (20/4 at half scale) the M2 copy lagged loop_n, and both comparators
  tripped on the rise at 0.74 to 0.85 of the live current. The first fix was a small diode.
- rdy glitched high for about 40 ns while the loop crossed the band on its way up (tt and
  ss_cold_lowrc). settled now rises through a dwell of about 0.1 us.
- An upper threshold of 2% read only 1.2% error at rdy but came 0.1 us later; 4% is kept.
- The rdy edge couples a 0.3 ns spike of about 5% into the bias supply, which the settling measure
  read as the start-up time. The startup post takes a 2 ns centred mean.
- In the first whole run, half of the 30 offset samples never passed the tone: the comparators, at
  half scale on 10/2 and 15/1 devices, had more mismatch than the 2% and 4% of the band, so rdy never
  rose. In a startup run with 12 samples at tt, 7 never raised rdy. The comparators now run at full
  scale on 40/4 PMOS and 31.8/1 and 28.8/1 NMOS devices with the lower threshold at 6%, a watchdog
  (a 4/4 source on loop_p into a 22 x 22 um MIM) forces rdy 0.75 to 1.2 us after the start-up
  detector fires, and rdy holds itself until PD, so a disturbed comparator cannot drop it again. In
  12 samples at tt rdy then always rose, with the reference 0.3 to 5.0% above the sample's own live
  value (the startup bench's live copy is another instance with its own mismatch, so this figure was
  taken from each sample's record against its own final current).
- The first latch held rdy through its own feedback alone, and on the 20 us supply ramp with PD low
  it powered up set: rdy was high from the first microvolt (vdd_rdy_v read 0 at four corners). The
  feedback now passes through the start-up detector's sense, so rdy can hold itself only once the
  loop is live. On the ramp rdy now rises at 0.91 to 1.11 V. In 12 samples at tt rdy rose every time
  (0.51 to 1.01 us after PD fell), with the reference 0.3 to 4.1% above the sample's own live value.

gm Rs tracking and the cutoff
-----------------------------

The reference devices of cgm_bias are now 30/1 lvt units, one half-device of a gm_cell side at its
current density, with R_B at 2.85/39. gm Rs per half is 3.11 to 3.42 over the corners (hd3_headroom,
schematic) and the pair current at tt rose 14.8%. What is left of the spread comes from the
pair-to-reference current ratio (1.84 at the ss corners against 1.95 at the ff ones), set by
gm_cell's tail mirror at low Vds. The cutoff rose with Gm, so every C1 and C2 MIM grew 3.2% in area.

Input current on a wake
-----------------------

The wake still pulls up to 5.48 uA (20 ns average) of common-mode current from the inputs at tt, and
over 5 uA at ff_hot and ss_cold_lowrc. During the hold gm_in's pair sources sit at 0.68 to 0.72 V because the shared tail has little
current yet, and when vbp arrives the sources fall to about 0.33 V within 20 ns and the pair's gate
charge comes out of the input pins as one pulse of 12 to 14 uA. Three attempts, run through scratch
decks with gm_cell and cmfb_amp extracted:

- An RC low-pass on the vbp line of the four gm_cells (res_high_po 0.35 wide, 32 and 64 um): 3.69
  uA at tt and 3.44 or 2.74 uA at ff_hot, but the tails were still short when the holds opened at
  ff_hot, whose rdy comes about 55 ns after vbp settles, and the outputs ran to 1.37 and 1.60 V.
- The tails fed during the hold from a replica of vbp in wake_hold (a 30/3 lvt diode on a sink from
  wake_hold's own bias), through a 0.35/64 res_high_po, with 2 pF on vbp: 2.67 uA at tt and 3.07 uA
  at ff_hot, but at ss_cold the tail bias lagged 0.17 V behind at rdy and the wake took 3.38 us, with
  the output CM at 1.25 V.
- The same with the replica's sink split between wake_hold's bias and vbn: ss_cold still failed
  (output CM 1.26 V, node 1 at 1.60 V).

The row stands in signoff/pending with its best figure. The likely cure is a tail that comes up with
the reference and not after it, which belongs to gm_cell's tail bias and the next drawing of that
cell.

Noise runs read as failed
-------------------------

`make noise` treated every non-zero exit of its signoff runs as a failed simulation. The wideband
noise row is held at tt alone, but signoff sim judges it at ss_cold and ff_hot too, where the estimate
reads 157.0 and 217.3 uV, so the ff_hot run exited non-zero and the report was never written. The
target now ignores the runs' exit status, as it already did for the level run, and the report
refuses any corner or level that left no figure.

Start-up timing moves with the netlist order
--------------------------------------------

When the detector was redrawn, a first drawing with the same topology listed its instances in
another order, and the startup bench at ss_cold moved from t_start 0.5586 to 0.5648 us and t_rdy
0.6138 to 0.6162 us (tt did not move). The instances now stand in their old order, which gives the
old figures to the printed digit. The ss_cold start-up figures carry about 1% of numerical noise,
so any edit that reorders cgm_bias's instances can move them that much.

