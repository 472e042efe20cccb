* cgm_bias reference current against supply, 1.62 to 1.98 V

* The timer runs from sup directly, so vmeas reads the reference alone.
* The cell wakes from PD at 1.62 V, then the supply steps to 1.98 V. Both levels are read from the
* same transient, so the figures come from a cell that started itself and not from a guided
* operating point.
vsup sup 0 pwl(0 1.62 5u 1.62 6u 1.98)
vmeas sup vddb 0
vss vss 0 0
vpd pd 0 pwl(0 1.62 0.5u 1.62 0.501u 0)
xbias vddb vss pd pdb vbn vbp rdy rdyb sup cgm_bias

* one unit of each output as the filter loads it: a tail at its source level, a load at its drain level
vtail tail 0 0.35
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vload sup load 0.45
xload load vbp sup sup sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror gates of the whole filter
cvbn vbn 0 2p
cvbp vbp sup 6p

.options method=gear

.control
save i(vmeas) i(vtail) i(vload) vbn
tran 5n 10u 0 20n
let iref = i(vmeas)
let itail = -i(vtail)
let iload = -i(vload)
meas tran iref_low avg iref from=4u to=5u
meas tran iref_high avg iref from=9u to=10u
meas tran itail_low avg itail from=4u to=5u
meas tran itail_high avg itail from=9u to=10u
meas tran iload_low avg iload from=4u to=5u
meas tran iload_high avg iload from=9u to=10u
meas tran vbn_low avg v(vbn) from=4u to=5u

* a dead or half-started cell gets no figures
if iref_low > 15e-6 & iref_low < 100e-6 & itail_low > 3e-6 & itail_low < 25e-6 & iload_low > 3e-6
  let iref_low_ua = iref_low * 1e6
  let iref_high_ua = iref_high * 1e6
  let iref_change_pct = 100 * (iref_high / iref_low - 1)
  let itail_ua = itail_low * 1e6
  let itail_change_pct = 100 * (itail_high / itail_low - 1)
  let iload_ua = iload_low * 1e6
  let iload_change_pct = 100 * (iload_high / iload_low - 1)
  print iref_low_ua iref_high_ua iref_change_pct itail_ua itail_change_pct iload_ua iload_change_pct
end
.endc
.end
