Degeneration shorted in gm_cell's layout
========================================

The planted fault tests/faults/gm_cell_degeneration_one_source.patch adds one metal2 strap to
layout/gm_cell.tcl, from the lower end of the degeneration half R2 up to the tail_p wire. That
shorts tail_p to tail_n, the two sources of the input pair, so both degeneration halves hang from one
source node and carry no signal. The pair then works undegenerated, its Gm rises about sixfold, and
the cutoff leaves its window at every corner. signoff/gmc_lpf2.toml aims the fault at the cutoff
row, whose ac bench is the shortest run that the Gm moves, and it is built with `make layout`, since
every filter bench runs gm_cell extracted.

The figures come from ``signoff run signoff/gmc_lpf2.toml`` (faults, ac bench, gm_cell and cmfb_amp
extracted from the patched and the committed layouts).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cutoff with the fault (MHz)
     - H(0) with the fault (dB)
     - Cutoff, committed layout (MHz)
   * - tt
     - 29.48
     - -0.244
     - 4.734
   * - ss_cold
     - 20.48
     - -0.257
     - 3.692
   * - ff_hot
     - 42.20
     - -0.246
     - 6.207
   * - ss_cold_lowrc
     - 38.81
     - -0.260
     - 6.310
   * - ff_hot_highrc
     - 21.75
     - -0.244
     - 3.579

A first version of the patch moved R2's lower end from tail_n to tail_p and left tail_n free. That
is not the fault the plan describes: with each half of the pair on a tail of its own and nothing
between the sources, the tails set both halves' currents, and H(0) fell to -2.32 dB at tt (``signoff
sim signoff/gmc_lpf2.toml ac --corner tt`` on a patched copy). The ac bench then gives no cutoff, as it must for a filter that does not pass, and
the sign-off counts a missing figure as an error rather than a caught fault, so that version was
replaced by the short.
