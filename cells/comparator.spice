* comparator
.subckt comparator cmpp cmpn vcmc ph1e_b clk_cmp ibias outp outn vdd vss

* Hold the nodes at vcmc
xreset_p cmpp ph1e_b vcmc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.7 kohm at ss_cold, 1.0 V
xreset_n cmpn ph1e_b vcmc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.7 kohm at ss_cold, 1.0 V

* Mirror the bias current
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vdsat 0.11 to 0.17 V over corners
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 x reference, 40 uA, 0.25 V above Vdsat at ss_cold

* Amplify ahead of the latch
xpair_p amp_n cmpp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 14.4 um2 for about 1.8 mV sigma, gm/Id 15 to 20
xpair_n amp_p cmpn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 14.4 um2 for about 1.8 mV sigma, gm/Id 15 to 20
xload_p vdd amp_p vss sky130_fd_pr__res_high_po w=1 l=67 $ 22 kohm, gain 6.1 at ff_hot, 9.8 at ss_cold
xload_n vdd amp_n vss sky130_fd_pr__res_high_po w=1 l=67 $ 22 kohm, gain 6.1 at ff_hot, 9.8 at ss_cold

* Cancel the Miller charge
* Each input sees the gate-drain overlap of a cut-off device whose source and drain sit on
* the opposite preamp output. This cancels most of the Miller charge and keeps Cx
* under 0.1 pF with a 14 um2 pair.
xneutral_p amp_p cmpp amp_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ overlap of half the pair width
xneutral_n amp_n cmpn amp_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ overlap of half the pair width

* Decide while clk_cmp is high
xlatch_tail common clk_cmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 ns decision at ss_cold
xinput_p drain_p amp_p common vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 0.3 for matching, offset divided by the preamp gain
xinput_n drain_n amp_n common vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 0.3 for matching, offset divided by the preamp gain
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
