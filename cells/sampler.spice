* sampler
.subckt sampler vinp vinn dacp dacn cmpp cmpn ph1 ph1_b ph2 ph2_b vdd vss

* Fingered switches
* Wide gates are drawn as 10 um fingers with the fewer diffusion strips on the plate
* side, because every junction on the plate joins the DAC top during conversion and its
* voltage dependence bends the transfer curve.

* positive input gate
xinpn vinp ph1 bp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=11.6 as=8.7 pd=82.32 ps=61.74 $ 19 to 200 ohm with the pmos over 0.45 to 1.35 V at ss_cold
xinpp vinp ph1_b bp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48 $ twice the nmos for mid-rail balance

* positive coupling capacitor
xccp cmpp bp sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.602 pF, alpha 0.86 with 0.1 pF on cmpp

* positive dac gate
* The ph2 gate stays on through the conversion, so its channel charge is part of the DAC
* top and swings with it. The 20/40 um gate of the first cut bent the transfer curve by
* about 2 LSB at the ends of the range. At 2/4 um it is 6.1 kohm at ss_cold, a 1.2 ns
* time constant on the plate.
xdacpn dacp ph2 bp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its channel rides on the DAC top
xdacpp dacp ph2_b bp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos near 0.9 V

* negative input gate
xinnn vinn ph1 bn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=11.6 as=8.7 pd=82.32 ps=61.74 $ as the positive side
xinnp vinn ph1_b bn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48 $ as the positive side

* negative coupling capacitor
xccn cmpn bn sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ as the positive side

* negative dac gate
xdacnn dacn ph2 bn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xdacnp dacn ph2_b bn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the positive side

.ends
