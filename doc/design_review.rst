Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases by hand
from the requirements and the plan, and each finding was checked against the kit's model files and
the algebra before the plan was changed. This table keeps the findings, what we changed, and the
test or run that now covers each one. A second reading of the plan later added case S1.

Figures quoted in the first table come from ``signoff run signoff/gmc_lpf2.toml`` on the first cut
(schematic netlists, the five locked corners) unless the row names another run. The second table
holds the findings of the review of the first cut, R10 to R18, and its figures come from the run
that now covers each one, with gm_cell and cmfb_amp extracted from their layouts and cgm_bias and
sf_buffer on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - res_high_po has a positive tc1, so the cutoff is highest at ss, low passives and -40 C
       (about 1.33 x typical) and lowest at ff, high passives and 85 C (about 0.77 x typical). The
       first corner list paired the passives the other way and reached neither extreme.
     - serious
     - Corners ss_cold_lowrc and ff_hot_highrc added (the latter at 1.62 V, which also covers fast
       and hot at low supply). Typical cutoff centred on 4.70 MHz. Cutoff-setting resistors at least
       1.41 um wide.
     - cutoff row (ac bench) at all five corners
   * - R2
     - A wake figure read from a one-period amplitude window on a 1 MHz tone reads a circuit settled
       at 1.16 us as 2.1 us, and one settled at 2.4 us as 1.4 us.
     - serious
     - The wake run is compared sample by sample with a copy held awake, with the same tone and
       phase. The wake-up time is the last time the differential output differs by more than 5.6%
       of the amplitude or the common mode by more than 10 mV. The run lasts at least 6 us after PD
       falls and gives no figure if its last microsecond is out of band.
     - tests/test_measure.py (step at 1.30 us, exponential CM error crossing 10 mV at 2.30 us, flat
       zero output, short run, late settling); wake row
   * - R3
     - A start-up branch that never fires leaves the reference dead. Judged against its own final
       value, the start-up time reads 0 us and the ramp ratio reads 1.0, so both rows pass.
     - fatal
     - Both figures are judged against the live reference current from a separate operating point
       guided into the live state. A run that never settles within 5% of it reports the whole time
       it watched (22.5 us), a lower bound that fails the row, because the sign-off counts a missing
       value as an error and not as a caught fault.
     - tests/test_measure.py (a dead reference fails both figures); planted faults
       startup_injector_removed and startup_injector_removed_ramp, recorded in
       notes/startup_injector_removed.rst
   * - R4
     - Mirrored Vdsat scales as 1/(mu R). A tail sized for 75 mV of margin at ss_cold keeps only
       5 to 30 mV at ff_hot at the signal peak, where it shunts the degeneration.
     - serious
     - Headroom budget at both corners, typical tail Vdsat at most 0.115 V.
     - hd3_headroom diagnostic deck (``make diag BENCH=hd3_headroom``) prints the least Vds - Vdsat
       of every tail, load, cascode and sink over the tone; hd3 row at ff_hot
   * - R5
     - The model holds only cubic transconductors, so buffer or load distortion near -60 dBc would
       put the model 13 dB off. A numerical spur 7 dB under -73 dBc moves the figure by 3.2 dB.
     - serious
     - The model carries the buffer's own cubic term, and distortion runs are set for a numerical
       floor below -100 dBc.
     - tests/test_floor.py runs the hd3 settings on a linear network (floor under -200 dBc) and
       tests/test_measure.py the spectrum measure on irregular steps; HD3 at tt reads -68.1 dBc at
       200 mVpp and -80.3 dBc at 100 mVpp, 12.2 dB apart (``signoff sim ... hd3 --corner tt --at
       vamp=0.025``). The model bench fits each transconductor and the buffer in place at reltol
       1e-5 and 1e-6 and stops if any alpha1 or alpha3 differs by more than 2% (they differ by under
       1e-7 at tt); the model carries the buffer's cubic term and reads HD3 within 0.29 dB of the
       transistors at tt (model_hd3 row, model bench); tests/test_alpha_fit.py and
       tests/test_model_bench.py
   * - R6
     - Floating integrating capacitors leave only parasitics in the common-mode path, so the CM
       crossover rises past the amplifier's own poles and the margin falls to about 23 degrees.
     - serious
     - Grounded capacitors only.
     - spice/gmc_lpf2.spice (every MIM has one plate on vss); cmfb_loop bench at all corners
   * - R7
     - With one amplifier sizing, the output CM loop has a C1/C2 = 2 times higher gain than the
       node-1 loop and also carries the buffer pole, losing 15 to 25 degrees at ss_cold.
     - serious
     - The output loop is budgeted for 62 degrees at ss_cold. A second amplifier sizing gets its own
       cell file if one sizing cannot serve both.
     - cmfb_loop bench prints each loop's crossover and margin at all corners
   * - R8
     - With go per side at each node, H(0) = 1/(1 + (go1/Gm)(1 + go2/(a Gm))). The typical gain row
       fails at go1 = 5.6 uS, and longer loads to fix it load cmc and cost CM margin.
     - serious
     - Loss budget of 1.5 uS per side. PMOS loads split into a fixed part from vbp and a small part
       from cmc. No resistive CM sensing at nodes 1 and 2.
     - ac bench prints H(0); the ac_loads diagnostic deck prints the loads' and the pair's gds and
       the cascoded load's conductance (go_load_us); hd3 bench gives the gain rows
   * - R9
     - Without a pdb port, the cmfb_amp pull-up on cmc in PD could only be an NMOS, which stops near
       1.33 V at ff_hot and leaves the PMOS loads partly on.
     - minor
     - pdb added to the cmfb_amp ports, driving a PMOS pull-up.
     - pd bench prints cmc1, cmc2 and vbp against vdd in PD
   * - S1
     - Slow process at 85 C with low resistors is never run, and the budget leaves about zero tail
       margin there at the signal peak, so the tails may enter triode and add odd-order distortion.
     - serious
     - Run as a recorded crossing (ss_cold_lowrc moved to 85 C). The sized circuit keeps 102 mV of
       tail margin there, because the lvt pair leaves its sources higher than the budget assumed,
       and HD3 is -63.6 dBc, so no row was added.
     - ``make crossings``, results in doc/crossings.txt

Review of the first cut
-----------------------

The first cut was read as a designer would read it at a design review: its netlists, its decks, and
the waveforms and logs of one whole sign-off run. These findings stood between that cut and a drawn,
extracted core with margin.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The cutoff was centred about 2% low, with 0.3% left at ff_hot_highrc, and it moved 2.1%
       between 1.62 and 1.98 V there, 0.9% of it from the reference current's supply dependence.
     - serious
     - C1 and C2 scaled together on the schematics during the gm_cell work (4.82 MHz at tt there)
       and kept on the extracted netlist, where the five corners stay over 2% inside. cgm_bias got cascoded 40/4 mirrors, so its unit currents move 0.25 to
       0.43% over the supply range (cgm_bias_supply block bench).
     - cutoff row at the five corners with gm_cell and cmfb_amp extracted: 3.579 MHz (ff_hot_highrc, 2.2% inside) to 6.310 MHz (ss_cold_lowrc, 2.9% inside); the recorded
       crossings in doc/crossings.txt (``make crossings``): 3.586 MHz (ss_cold at 85 C) to 6.398 MHz (ff_hot at -40 C, 1.6% inside, missed after three attempts, see the design notes); ff_hot_highrc at 1.98 V:
       3.579 to 3.614 MHz, 0.97%
   * - R11
     - The node-2 load cascodes left saturation over the tone (-5 mV at ss_cold_lowrc, -43 mV at
       ff_hot_highrc), because vcasc came from a diode at 15 times their current density.
     - serious
     - vcasc from a 0.7/0.5 replica at the cascode's own length. The cascodes are 184/0.5 and the
       fixed loads 96/4.
     - hd3_headroom diagnostic deck at the five corners: every tail, load and cascode at least
       52.6 mV over the tone. Missed at the ss_cold_lowrc crossing moved to 85 C, where the
       node-2 cascodes keep 3.9 mV (three recorded attempts in design_notes.rst, HD3 there
       -65.65 dBc)
   * - R12
     - The output offset was 27.8 mV at 3 sigma, mostly from the node-1 fixed loads and the tails.
     - serious
     - Tails and fixed loads at about four times the area, each mirroring a local diode of its own
       length.
     - offset stretch row, 30 fixed-seed samples at tt: 11.6 mV
   * - R13
     - cmfb_amp was two pairs into a diode (gain 1.23), and the output CM loop had 27 to 30 dB of
       gain, so the output sat 17.8 mV under 0.9 V at ss_cold.
     - serious
     - Folded amplifier with a cascoded output branch and an RC zero on its fy source (RZ on vbp,
       CZ to cmc), drawn and extracted. The vbp branch of cgm_bias is three units strong, which
       restored the node-1 margin at ss_cold. vbp still carries each amplifier's CZ current back
       into both loops (phase rise traced by the cm_loop_trace diagnostic deck, open in
       signoff/pending as cm_loop_rhp_pole).
     - cmfb_loop at the five corners: node-1 loop 64.2 to 66.4 degrees, output loop 63.0 to 69.8 degrees; hd3 bench n1cm_mv and outcm_mv: 900.1 to 902.2 mV;
       ``signoff run signoff/cmfb_amp.toml`` (the output loop with the cell extracted)
   * - R14
     - The leaf schematics were typed out by a script as unwired grids joined by labels.
     - serious
     - Each leaf is a wired xschem schematic in its topology, with size reasons beside the devices.
       The script and its comparison test are gone.
     - reading the sheets; ``make netlists``; LVS of gm_cell and cmfb_amp against their sheets
   * - R15
     - The hd3 and ac row benches read device parameters inside gm_cell, which an extracted cell
       renumbers.
     - serious
     - Row benches read node voltages and port currents only. Device prints live in diagnostic
       decks under benches/diag/, run on the schematic. The startup bench reads the reference as
       the bias cell's supply current through the core's vdd_bias pin.
     - every row of ``signoff run signoff/gmc_lpf2.toml`` with gm_cell and cmfb_amp extracted
   * - R16
     - The start-up injector drove the reference to 7 to 9.5 times its live current on every wake.
     - minor
     - A weaker injector (0.42/6) on the cascode gate.
     - startup bench print peak_over_live: 1.00 to 1.55 times live at the five corners, at most
       1.80 at the recorded crossings (ff_hot at -40 C, doc/crossings.txt)
   * - R17
     - Block figures in the docs came from decks that were not kept.
     - minor
     - Block benches kept under benches/ and run by ``make sim BENCH=NAME``: gm_cell_dc,
       cmfb_amp_dc, sf_buffer_gain, cgm_bias_supply.
     - reading; each block figure in the docs names its bench
   * - R18
     - The ac bench gave a cutoff without checking that the filter passes, and the offset bench
       guarded only the output CM.
     - minor
     - ac gives no cutoff unless H(0) is within 1 dB of 0 dB. offset gives no figure unless 0.15 to
       0.25 V peak to peak of the tone came through in the same run, and the CM is near 0.9 V.
     - with the start-up injector removed (tt, schematic) both give no figure (design_notes.rst)

Review of the second cut and of the plan beyond the specification
-----------------------------------------------------------------

The second cut (gm_cell and cmfb_amp drawn, the model, the datasheet) was read as at a tape-out
review, and so was the plan for the work beyond the specification, and a duty-cycled run of the
second cut broke the wake row itself (R32). The figures in the last column come from ``signoff run
signoff/gmc_lpf2.toml`` on the third cut, with gm_cell and cmfb_amp extracted and cgm_bias and
sf_buffer on their schematics, at the five locked corners.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - After PD fell the output common mode ran to 1.59 V at tt and 1.94 V at ff_hot, because node 2
       floated up in PD and the followers switched on at once.
     - serious
     - cgm_bias raises rdy once the reference has delivered its current for a set charge. Until
       then node 1 and node 2 are held at a stiff divider of the input (vhold), the outputs at vref,
       and the followers draw nothing.
     - own rows wake_cm_peak (wake.cm_peak_v at most 1.2 V) and wake_margin (at most 1.5 us), five
       corners; the wake bench prints the node levels at rdy
   * - R20
     - Both opened CM loops had a right-half-plane pole and passed 180 degrees with 21 to 35 dB of
       gain, because each cmfb_amp's zero network returned current into the shared vbp line.
     - serious
     - The zero network returns to a local diode vbq in each amplifier, and MPYB sets a low DC gain,
       so no loop signal reaches vbp and the integrating stage is gone.
     - cmfb_loop from 0.01 Hz: n180_int and n180_out print 0, own rows cmfb_pm_min_int and
       cmfb_pm_min_out (at least 45 degrees); cm_kick bench at the five corners
   * - R21
     - Output noise of 276 uV rms at tt, 70% from the split tails; the figure printed as dynamic
       range was the SNR at 200 mVpp.
     - serious
     - One shared tail with the degeneration halves to it, 20 uA a side. The noise report names the
       SNR at 200 mVpp and gives the dynamic range from the transistors' -40 dBc level.
     - own rows noise_out (at most 200 uV rms at tt), hd3_design (at most -50 dBc) and idd_design
       (at most 0.6 mA at tt); ``make noise``
   * - R22
     - The tails and the cmc loads of gm_cell were not common-centroid.
     - serious
     - Tail row DT1 MT1 MT2 MTB MT3 MT4 DT2 about the diode, cmc load halves interleaved at the
       centre of the load row.
     - LVS of ``signoff run signoff/gm_cell.toml``; offset row; doc/gm_cell_layout.png
   * - R23
     - The model's wake time equals the transistors' by construction but was shown as a comparison.
     - minor
     - The model bench prints tau_fitted_ns, and the README and datasheet call it fitted and say
       that the model shows no output excursion.
     - reading
   * - R24
     - The datasheet hashed its inputs, cross-checked the report and relabelled the netlists.
     - serious
     - doc/datasheet.py formats the run's table and names the run by commit and log, and says once
       which cells ran extracted.
     - reading doc/datasheet.rst against the run
   * - R25
     - The model bench's record tests went through a reader it never called, a fifth-order flag was
       unused, and nothing failed on the model's cutoff.
     - minor
     - One reader (measure.read_wrdata) for every record, the alpha cases through it, and the bench
       fails when the model's cutoff is more than 2% from the transistors'.
     - tests/test_alpha_fit.py, tests/test_model_bench.py; model row
   * - R26
     - About 900 lines of Python a chip team would cut (a process pool, a long record, a netlist
       parser, report cross-checks).
     - minor
     - model_records.py keeps HD3 against level and the two-tone sweep, noise_report.py the
       totals, two densities and the top contributors.
     - ``make records`` and ``make noise``
   * - R27
     - Outputs clamped to vss until rdy would turn off gm_fb and gm_q while their loads run, so the
       nodes would slew to vdd before rdy.
     - serious
     - Three states (PD, hold, awake); during the hold the output amplifier senses node 2 through
       lvt switches, so cmc2 stays at its working level.
     - wake bench prints n1_at_rdy_v, n2_at_rdy_v and out_at_rdy_v; wake_cm_peak row
   * - R28
     - An RC copy of vbp cannot remove a pole near 30 Hz, and does nothing at DC where the node-1
       loop is positive with the output loop opened.
     - serious
     - Zero network on vbq (R20). The tails' CM resistance could not be raised within the cell's
       headroom (three recorded attempts in the design notes), so the node-1 loop alone stays
       positive at DC.
     - cmfb_loop and cm_kick at five corners; wake_long at both ss corners; the open part stands
       in signoff/pending
   * - R29
     - A shared tail's I Rs drop would leave the tail in triode at ff_hot at the old current.
     - serious
     - Sized at ff_hot first at 20 uA a side with a 2 x 30/1 lvt pair.
     - hd3_headroom at five corners (least tail margin 97.7 mV at ff_hot, schematic); hd3 row
   * - R30
     - A bisection keeping the last code above 5 MHz misses by up to one trim step.
     - serious
     - Not built yet: the trim comes with the capacitor trim work.
     - signoff/pending
   * - R31
     - No CM-margin or wake check at the trim's end codes.
     - serious
     - Not built yet: the trim comes with the capacitor trim work.
     - signoff/pending
   * - R32
     - After a 100 ns PD pulse the wake took 3.87 us at ss_cold, with the output CM swinging from
       0.64 to 1.37 V.
     - fatal
     - rdy falls with PD however briefly, its timer capacitor is emptied at once, and every hold
       re-engages; the CM loop cure of R20.
     - duty bench, own rows wake_duty (at most 1.5 us) and duty_cm_peak (at most 1.2 V), five
       corners

Review of the third cut
-----------------------

The third cut was read again as at a tape-out review, with traces of the wake on the schematic, and
the plan for the trim and the fourth-order version was checked against it (R43 to R46). Unless a row
names another run, the figures in the last column come from ``signoff run signoff/gmc_lpf2.toml`` on
the repaired circuit (commit a28ce69 and the CI run of the final commit), with gm_cell and cmfb_amp
extracted and cgm_bias, sf_buffer and wake_hold on their schematics, at the five locked corners.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The holds were not at the working levels. vref fell to 0.03 V when the outputs were switched
       onto it, vhold rose to 1.13 V under the cells' start-up current, node 2 sat at the input level,
       cmc1 and cmc2 were about 0.2 V off at rdy, and the output CM fell to 0.635 V after rdy.
     - serious
     - A leaf cell wake_hold: vcopy, a unity-gain copy of vref with its own res_high_po bias, holds
       node 1 and the outputs; vnode2 servoes a native replica of the follower at its density and
       holds node 2; cmc1 and cmc2 are held on replicas of cmfb_amp's balance level. The followers run
       from PD falling. All of it is off in PD and after rdy.
     - wake bench prints vref, node 1, node 2, cmc1 and cmc2 at rdy against the copy that never
       sleeps; own rows wake_cm_min (0.883 V worst, ss_cold) and rdy_cmc (15.7 mV worst, ff_hot)
   * - R34
     - The hold divider pushed 70 to 91 uA of CM current into the input pins on every wake.
     - serious
     - Divider removed; the pins carry only the CM sense divider's current. What is left is gm_in's
       gate charge as its tail comes up, 4.43 to 5.47 uA (20 ns average). Three recorded attempts
       to cut it broke the wake (design notes).
     - own row hold_input (at most 5 uA): missed at tt and ff_hot, in signoff/pending with its best
       figure
   * - R35
     - rdy rose on the bias overshoot, up to 24% above the live current.
     - minor
     - A settled-current detector that compares the M1 and M2 laws at loop_n, with a dwell, a
       watchdog for samples whose mismatch shuts its band, and rdy held until PD.
     - startup prints rdy_bias_pct; own row rdy_bias (0.56 to 4.35%); 12 mismatch samples at tt
       (design notes)
   * - R36
     - On a supply ramp with PD low rdy rose at a low supply.
     - minor
     - Documented, not gated: rdy rises at 0.91 to 1.11 V on the 20 us ramp.
     - startup prints vdd_rdy_v; README
   * - R37
     - The pending row said the node-1 loop was positive at DC; the trace shows a right-half-plane
       pole in the opened loop.
     - minor
     - Pending row reworded; cm_loop_trace adds the case with both amplifiers frozen.
     - cm_loop_trace at five corners (int_least_fraction, frozen_tau_us); signoff/pending
   * - R38
     - The pair ran at 1/15 of the reference device's density, so gm Rs fell to 2.48 at ss_cold and
       HD3 to -50.79 dBc.
     - serious
     - Reference devices at the pair's density and length (30/1 lvt units), R_B at 2.85/39, C1 and
       C2 3.2% larger.
     - hd3_headroom prints gm Rs (3.11 to 3.42, schematic); own row hd3_design at -55 dBc (-56.12
       worst, ss_cold)
   * - R39
     - The noise figure stopped at 10 MHz while the sampler takes the whole band (213 uV rms at tt to
       1 GHz).
     - serious
     - sf_buffer's mirror sinks replaced by res_high_po sinks, a tenth of their noise current.
     - noise bench prints vout_wide_uv; own row noise_wide (188.3 uV at tt)
   * - R40
     - The kit's res_high_po carries no flicker noise, and the degeneration halves carry DC.
     - minor
     - Stated in the noise estimate, with the model files read and no bound from the kit.
     - doc/noise.txt (``make noise``)
   * - R41
     - Dynamic range and IIP3 were quoted without their corner.
     - minor
     - Both are quoted with their corner (tt) wherever they appear.
     - reading README, datasheet and doc/noise.txt
   * - R42
     - The degeneration halves had no dummies.
     - minor
     - A dummy strip on each side of the two halves, tied to vss.
     - LVS of ``signoff run signoff/gm_cell.toml``; offset row (9.27 mV at 3 sigma)
   * - R43
     - With node 2 held at its working level, the output amplifier's sense switches to node 2 would
       hold its input 0.13 to 0.26 V off vref through the whole hold.
     - serious
     - Sense switches removed; the output amplifier senses outp and outn in every state.
     - cmfb_loop (output loop 63.4 degrees worst); wake and duty benches
   * - R44
     - A trim array defined by its range would move the untrimmed cutoff 1.8% down at code 16.
     - serious
     - Open: the array is defined by its code-16 value when the trim is built.
     - signoff/pending (capacitor_trim)
   * - R45
     - The fourth-order version takes the passband loss twice (-0.50 dB at tt).
     - serious
     - Open: a budget of about -0.2 dB a biquad when gmc_lpf4 is built.
     - signoff/pending (gmc_lpf4)
   * - R46
     - Splitting Q into the transconductance ratio costs 7 to 13 dB of HD3.
     - serious
     - Open: Q by the capacitor ratio, own HD3 row of gmc_lpf4 at -48 dBc.
     - signoff/pending (gmc_lpf4)
