* comparator
.subckt comparator cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd vss

* Hold the nodes at vcmc
xreset_p cmpp ph1e_b vcmc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1.8 kohm at ss_cold, 1.0 V, so X recovers from a full-scale kick within the acquisition
xreset_n cmpn ph1e_b vcmc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as cmpp, one shared drain strip on the node

* Part the preamp from the nodes
* The preamp gates are cut off from the nodes from the end of tracking until the DAC top
* floats, so the charge of the steered pair at the far excursion of the nodes is never
* frozen into the top. The gates float at vcmc meanwhile and are back at vcmc when the
* search balances, so their own charge cancels.
xconn_p cmpp conn_b gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.7 kohm at ss_cold, 0.3 ns with the preamp gate
xconn_n cmpn conn_b gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as cmpp

* Mirror the bias current
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vdsat 0.11 to 0.17 V over corners, two 2 um fingers in the middle of the tail row
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 4 x reference, 36 uA as measured, 0.25 V above Vdsat at ss_cold

* Amplify ahead of the latch
xpair_p amp_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.6 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 14.4 um2 for about 1.8 mV sigma, gm/Id 15 to 20, 6 um fingers in two common-centroid rows
xpair_n amp_p gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.6 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 14.4 um2 for about 1.8 mV sigma, gm/Id 15 to 20, 6 um fingers in two common-centroid rows
xdummy_n tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 nf=2 ad=0 as=3.48 pd=0 ps=25.16 $ end fingers of the upper pair row, off, drains shared with the pair sources
xdummy_p tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 nf=2 ad=0 as=3.48 pd=0 ps=25.16 $ end fingers of the lower pair row, off, drains shared with the pair sources
xload_p1 vdd load_p1 vss sky130_fd_pr__res_high_po_1p41 l=22.82 $ four segments of 5.5 kohm, 22 kohm in all, gain 5.8 at ff_hot, 9.0 at ss_cold
xload_p2 load_p1 load_p2 vss sky130_fd_pr__res_high_po_1p41 l=22.82 $ as xload_p1
xload_p3 load_p2 load_p3 vss sky130_fd_pr__res_high_po_1p41 l=22.82 $ as xload_p1
xload_p4 load_p3 amp_p vss sky130_fd_pr__res_high_po_1p41 l=22.82 $ as xload_p1
xload_n1 vdd load_n1 vss sky130_fd_pr__res_high_po_1p41 l=22.82 $ interdigitated with the amp_p load
xload_n2 load_n1 load_n2 vss sky130_fd_pr__res_high_po_1p41 l=22.82 $ as xload_n1
xload_n3 load_n2 load_n3 vss sky130_fd_pr__res_high_po_1p41 l=22.82 $ as xload_n1
xload_n4 load_n3 amp_n vss sky130_fd_pr__res_high_po_1p41 l=22.82 $ as xload_n1

* Cancel the Miller charge
* Each input sees the gate-drain overlap of a cut-off device whose source and drain sit on
* the opposite preamp output. This cancels most of the Miller charge and keeps Cx
* near 0.1 pF with a 14 um2 pair.
xneutral_p amp_p gate_p amp_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ overlap of half the pair width
xneutral_n amp_n gate_n amp_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ overlap of half the pair width

* Decide while clk_cmp is high
xlatch_tail common clk_cmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 0.5 ns decision at ss_cold, two 2 um halves mirrored about the centre
xinput_p drain_p amp_p common vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ L 0.3 for matching, offset divided by the preamp gain, one finger each way round
xinput_n drain_n amp_n common vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ L 0.3 for matching, offset divided by the preamp gain, one finger each way round
xcross_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xcross_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xcross_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xcross_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xclear_lp latch_p clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the output high
xclear_ln latch_n clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the output high
xclear_dp drain_p clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears memory of the last decision
xclear_dn drain_n clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears memory of the last decision

* Keep the decision through reset
* The latch nodes see only the two inverters, whose load does not depend on the last
* decision. A NAND latch taken straight from them loads the two sides unequally and
* repeats the previous decision on a small input.
xsense_p latch_p vss vss vdd vdd set_p sky130_fd_sc_hd__inv_1 $ equal load on both latch nodes
xsense_n latch_n vss vss vdd vdd set_n sky130_fd_sc_hd__inv_1 $ equal load on both latch nodes
xhold_p set_n outn vss vss vdd vdd outp sky130_fd_sc_hd__nor2_1 $ drives one logic input and the other gate
xhold_n set_p outp vss vss vdd vdd outn sky130_fd_sc_hd__nor2_1 $ drives one logic input and the other gate

.ends comparator
