* cgm_bias headroom: Vds - Vdsat of every mirror and cascode, in mV

vdd vdd 0 {vdd}
vmeas vdd vddb 0
vss vss 0 0
vpd pd 0 0
xbias vddb vss pd pdb vbn vbp rdy rdyb vdd cgm_bias
.nodeset v(xbias.loop_p)={vdd-0.75} v(xbias.loop_n)=0.63 v(xbias.pcas)={vdd-0.95} v(xbias.ncas)=0.85
+ v(vbn)=0.69 v(vbp)={vdd-0.67}

* a tail and a load unit as the filter sees them
vtail tail 0 0.35
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vload vdd load 0.45
xload load vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
op
let iref_ua = 1e6 * i(vmeas)
print iref_ua

* the guided operating point can still land in the dead state
if iref_ua > 15
  let m3_mv = 1000 * (@m.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mc3_mv = 1000 * (@m.xbias.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m4_mv = 1000 * (@m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mc4_mv = 1000 * (@m.xbias.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m5_mv = 1000 * (@m.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mc5_mv = 1000 * (@m.xbias.xmc5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmc5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m1_mv = 1000 * (@m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mc1_mv = 1000 * (@m.xbias.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m2a_mv = 1000 * (@m.xbias.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mc2_mv = 1000 * (@m.xbias.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m7_mv = 1000 * (@m.xbias.xm7.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mc7_mv = 1000 * (@m.xbias.xmc7.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmc7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  print m3_mv mc3_mv m4_mv mc4_mv m5_mv mc5_mv m1_mv mc1_mv m2a_mv mc2_mv m7_mv mc7_mv
end
.endc
.end
