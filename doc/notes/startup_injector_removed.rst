Start-up with the injector removed
==================================

The start-up branch of cgm_bias pulls pcas low through M_inj while the loop carries no current. This
note records what happens when that injector drains into an open net instead, so that nothing pulls
the constant-gm loop out of its zero-current state. The change is the planted fault
tests/faults/startup_injector_removed.patch, which renames the label on the drain of M_inj in
xschem/cgm_bias.sch. signoff/gmc_lpf2.toml lists the same patch twice, once for the startup row and
once for startup_ramp.

The reference is read as the supply current of the bias cell (its vdd_bias pin), against the live
value from a guided operating point of a second copy. The figures below come from
``signoff run signoff/gmc_lpf2.toml --only faults`` on the schematic netlists (startup bench, post
script output of the faulted copy). The vbp branch of cgm_bias now carries three units, so the live
reference is higher than in the earlier table (58.99 against 39.24 uA at tt). The table was rerun with
M8 at 90/3 and MPT at 30/3, and only the ramp ratio at tt moved (0.0006 before).

.. list-table::
   :header-rows: 1

   * - Corner
     - Live reference (uA)
     - t_start_us
     - ramp_ratio
     - peak_over_live
   * - tt
     - 58.99
     - 22.50
     - 0.0004
     - 0.11
   * - ss_cold
     - 38.86
     - 22.50
     - 0.0000
     - 0.15
   * - ff_hot
     - 88.41
     - 22.50
     - 1.0000
     - 0.09
   * - ss_cold_lowrc
     - 60.51
     - 22.50
     - 0.0000
     - 0.10
   * - ff_hot_highrc
     - 53.48
     - 22.50
     - 1.0000
     - 0.11

With PD falling, the reference stays dead at every corner for the whole 22.5 us that the run
watches, so t_start_us reads that bound and fails the 1 us row. The peak figure is the PD
inverter's edge alone. After the 20 us supply ramp the loop wakes by itself at the two hot corners,
where junction leakage is enough, so startup_ramp fails at tt, ss_cold and ss_cold_lowrc only. Both
rows go from met to failed under the patch, and the run reports both fault entries as caught.
