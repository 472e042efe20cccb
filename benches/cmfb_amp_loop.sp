* gmc_lpf2 common-mode loop gains with cmfb_amp drawn and the other leaves from their schematics
.include build/xschem/cgm_bias.spice
.include build/xschem/gm_cell.spice
.include build/xschem/sf_buffer.spice
.include build/xschem/wake_hold.spice
.include benches/cmfb_loop.sp
