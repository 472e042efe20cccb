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
``signoff sim signoff/gmc_lpf2.toml startup --corner CORNER`` on a scratch copy of the worktree with
the patch applied (cgm_bias and sf_buffer from their schematics, gm_cell and cmfb_amp extracted). They
were rerun after the reference device moved to the pair's current density (M1 30/1, R_B 2.85/39), which
raised the live reference to 68.36 uA at tt, and after rdy came to be set by the settled-current
detector.

.. list-table::
   :header-rows: 1

   * - Corner
     - Live reference (uA)
     - t_start_us
     - ramp_ratio
     - peak_over_live
   * - tt
     - 68.36
     - 22.50
     - 0.0002
     - 0.11
   * - ss_cold
     - 51.91
     - 22.50
     - 0.0000
     - 0.13
   * - ff_hot
     - 90.68
     - 22.50
     - 1.0000
     - 0.10
   * - ss_cold_lowrc
     - 71.68
     - 22.50
     - 0.0000
     - 0.10
   * - ff_hot_highrc
     - 65.47
     - 22.50
     - 1.0000
     - 0.10

With PD falling, the reference stays dead at every corner for the whole 22.5 us that the run
watches, so t_start_us reads that bound and fails the 1 us row, and rdy never rises, so the run gives
no rdy figures. The peak figure is the PD inverter's edge alone. After the 20 us supply ramp the loop
wakes by itself at the two hot corners, where junction leakage is enough, so startup_ramp fails at
tt, ss_cold and ss_cold_lowrc only. Both rows go from met to failed under the patch.
