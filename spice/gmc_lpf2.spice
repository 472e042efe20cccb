* gmc_lpf2 levels above the leaf cells (hand-written)

* Core: both integrators, their capacitors and CM loops, the buffer, the bias and the input CM divider.
* Each integrator's cmc net comes out twice (amplifier side, load side) so a bench can open the loop.
* The bias cell has its own supply pin, so a bench can read the reference through a port current.
.subckt gmc_lpf2_core vdd vss inp inn outp outn pd cmc1_amp cmc1_load cmc2_amp cmc2_load vdd_bias

* bias
xbias vdd_bias vss pd pdb vbn vbp rdy rdyb vdd cgm_bias

* input CM sense, 2 x 94 kohm: loads the 1 kohm source by 0.5%, carries no supply current
xrcmp inp vref vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=200
xrcmn inn vref vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=200

* A second divider, 2 x about 3 kohm, gives vhold in PD and until rdy. Node 1 and node 2 are held
* there, so the charge that the starting bias and the gm_cells' own bias nodes put on them lands
* on a stiff node, and vref (47 kohm) keeps only the outputs and the amplifiers' inputs.
xrsp inp vstiff_p vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=6
xrsn inn vstiff_n vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=6
xstiffpn vstiff_p rdyb vhold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xstiffpp vstiff_p rdy vhold vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xstiffnn vstiff_n rdyb vhold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xstiffnp vstiff_n rdy vhold vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* first integrator: Gm (vin - vout) into C1
xgin vdd vss inp inn n1p n1n cmc1_load vbp vbn gm_cell
xgfb vdd vss outn outp n1p n1n cmc1_load vbp vbn gm_cell
xcm1 vdd vss n1p n1n vref cmc1_amp vbn vbp pd pdb cmfb_amp

* node 1 held at vhold in PD and until rdy. Left floating in PD it sits at 1.71 V at tt, and
* cmfb_amp then winds up its RZ CZ integrator while it slews node 1 back after the wake.
xhold1pn n1p rdyb vhold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold1pp n1p rdy vhold vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold1nn n1n rdyb vhold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold1np n1n rdy vhold vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* C1 per side, 4 x 1.14 pF MIM plus the node's parasitics: f3db 4.726 MHz at tt with gm_cell and
* cmfb_amp extracted (ac bench), 3.60 to 6.30 MHz over the corners
xc1p1 n1p vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1p2 n1p vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1p3 n1p vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1p4 n1p vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1n1 n1n vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1n2 n1n vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1n3 n1n vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1
xc1n4 n1n vss sky130_fd_pr__cap_mim_m3_1 W=22.97 L=22.97 MF=1

* second integrator: a Gm (v1 - vout) into C2, with the buffer inside the loop
xgint vdd vss n1p n1n n2p n2n cmc2_load vbp vbn gm_cell
xgq vdd vss outn outp n2p n2n cmc2_load vbp vbn gm_cell
xcm2 vdd vss sen2p sen2n vref cmc2_amp vbn vbp pd pdb cmfb_amp

* The output amplifier senses node 2 until rdy, because the outputs are held at vref then and
* its cmc2 would wind to a rail. The switches are lvt, because plain ones at 0.9 V and 1.62 V put
* a pole in the output loop that left 44 degrees of margin at ss_cold_lowrc.
xsen2pon sen2p rdy outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsen2pop sen2p rdyb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsen2pnn sen2p rdyb n2p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsen2pnp sen2p rdy n2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsen2non sen2n rdy outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsen2nop sen2n rdyb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsen2nnn sen2n rdyb n2n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsen2nnp sen2n rdy n2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* node 2 held at vhold in PD and until rdy. Every hold gate is lvt, because a plain one barely
* conducts at 0.9 V at ss_cold.
xhold2pn n2p rdyb vhold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold2pp n2p rdy vhold vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold2nn n2n rdyb vhold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xhold2np n2n rdy vhold vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* C2 per side, 2 x 0.98 pF MIM plus parasitics and the buffer input: sets Q to 0.707 with C1
xc2p1 n2p vss sky130_fd_pr__cap_mim_m3_1 W=21.30 L=21.30 MF=1
xc2p2 n2p vss sky130_fd_pr__cap_mim_m3_1 W=21.30 L=21.30 MF=1
xc2n1 n2n vss sky130_fd_pr__cap_mim_m3_1 W=21.30 L=21.30 MF=1
xc2n2 n2n vss sky130_fd_pr__cap_mim_m3_1 W=21.30 L=21.30 MF=1

* output buffer
xbuf vdd vss n2p n2n outp outn vbn pd vref rdy rdyb sf_buffer

* wire loads between blocks, estimated
cw_n1p n1p vss 40f
cw_n1n n1n vss 40f
cw_n2p n2p vss 40f
cw_n2n n2n vss 40f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_vref vref vss 15f
cw_vhold vhold vss 15f
cw_vbn vbn vss 60f
cw_vbp vbp vss 60f
cw_pdb pdb vss 10f
cw_sen2p sen2p vss 10f
cw_sen2n sen2n vss 10f
cw_cmc1a cmc1_amp vss 10f
cw_cmc1l cmc1_load vss 10f
cw_cmc2a cmc2_amp vss 10f
cw_cmc2l cmc2_load vss 10f
.ends gmc_lpf2_core

* The macro: the core with both CM loops closed
.subckt gmc_lpf2 inp inn outp outn pd vdd vss
xcore vdd vss inp inn outp outn pd cmc1 cmc1 cmc2 cmc2 vdd gmc_lpf2_core
.ends gmc_lpf2
