Degeneration shorted in gm_cell's layout
========================================

The planted fault tests/faults/gm_cell_degeneration_one_source.patch adds one metal2 strap to
layout/gm_cell.tcl that joins the source bars of the two pair halves, so tail_p and tail_n are one
node. Both degeneration halves then run in parallel from that node to the shared tail and carry no
signal, the pair works undegenerated, its Gm rises several times, and the cutoff leaves its window
at every corner. signoff/gmc_lpf2.toml aims the fault at the cutoff row, whose ac bench is the
shortest run that the Gm moves, and it is built with `make layout`, since every filter bench runs
gm_cell extracted.

The figures come from the ac bench (``signoff sim signoff/gmc_lpf2.toml ac --corner C``, gm_cell and
cmfb_amp extracted) at commit 6f8b536, which has the dummy strips beside the degeneration halves and
the resistor sinks in sf_buffer, once on the committed layout and once on a GDS built from the patched
script.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cutoff with the fault (MHz)
     - H(0) with the fault (dB)
     - Cutoff, committed layout (MHz)
   * - tt
     - 24.83
     - -0.254
     - 4.730
   * - ss_cold
     - 15.70
     - -0.256
     - 3.632
   * - ff_hot
     - 38.96
     - -0.268
     - 6.263
   * - ss_cold_lowrc
     - 31.00
     - -0.259
     - 6.254
   * - ff_hot_highrc
     - 18.24
     - -0.258
     - 3.577

At commit f8bcbd0, before the dummies and the resistor sinks, the same strap gave 16.67 to 38.94 MHz.
On the second cut, with a tail on each source, the same strap gave 20.5 to 42.2 MHz.

On the second cut a first version of the patch moved R2's lower end from tail_n to tail_p and left
tail_n free. That is not the fault the plan describes: with each half of the pair on a tail of its own and nothing
between the sources, the tails set both halves' currents, and H(0) fell to -2.32 dB at tt (``signoff
sim signoff/gmc_lpf2.toml ac --corner tt`` on a patched copy). The ac bench then gives no cutoff, as it must for a filter that does not pass, and
the sign-off counts a missing figure as an error rather than a caught fault, so that version was
replaced by the short.
