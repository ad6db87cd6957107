switch on-resistance

* Each switch is held on between its node level and a point 5 mV above it.
* The current in the 5 mV source gives the on-resistance.

vsupply vdd 0 {vdd}

* vrefp switch, bit 8 (cells/cdac_half.spice)
vl_refp_msb a1 0 1.4
vs_refp_msb b1 a1 5m
xrefp_msb b1 0 a1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vrefp switch, bit 0
vl_refp_lsb a2 0 1.4
vs_refp_lsb b2 a2 5m
xrefp_lsb b2 0 a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vrefn switch, bit 8
vl_refn_msb a3 0 0.4
vs_refn_msb b3 a3 5m
xrefn_msb b3 vdd a3 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vrefn switch, bit 0
vl_refn_lsb a4 0 0.4
vs_refn_lsb b4 a4 5m
xrefn_lsb b4 vdd a4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm gate, bit 8
vl_vcm_msb a5 0 0.9
vs_vcm_msb b5 a5 5m
xvcm_msb_n b5 vdd a5 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvcm_msb_p b5 0 a5 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vcm gate, bit 0
vl_vcm_lsb a6 0 0.9
vs_vcm_lsb b6 a6 5m
xvcm_lsb_n b6 vdd a6 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm_lsb_p b6 0 a6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top-plate reset gate
vl_reset a7 0 0.9
vs_reset b7 a7 5m
xreset_n b7 vdd a7 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xreset_p b7 0 a7 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Copies of cells/sampler.spice and cells/comparator.spice, to be kept in step with them

* sampler input gate, swept over the input range
vl_sampler_in a8 0 0.9
vs_sampler_in b8 a8 5m
xsampler_in_n b8 vdd a8 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=11.6 as=8.7 pd=82.32 ps=61.74
xsampler_in_p b8 0 a8 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48

* sampler ph2 gate
vl_sampler_ph2 a9 0 0.9
vs_sampler_ph2 b9 a9 5m
xsampler_ph2_n b9 vdd a9 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsampler_ph2_p b9 0 a9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator node switch
vl_cmp_node a10 0 1.0
vs_cmp_node b10 a10 5m
xcmp_node b10 0 a10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* Fixed-level switches from the operating point
op
let ron_vrefp_msb_ohm = 0.005/abs(i(vs_refp_msb))
echo "ron_vrefp_msb_ohm = $&ron_vrefp_msb_ohm"
let ron_vrefp_lsb_ohm = 0.005/abs(i(vs_refp_lsb))
echo "ron_vrefp_lsb_ohm = $&ron_vrefp_lsb_ohm"
let ron_vrefn_msb_ohm = 0.005/abs(i(vs_refn_msb))
echo "ron_vrefn_msb_ohm = $&ron_vrefn_msb_ohm"
let ron_vrefn_lsb_ohm = 0.005/abs(i(vs_refn_lsb))
echo "ron_vrefn_lsb_ohm = $&ron_vrefn_lsb_ohm"
let ron_vcm_msb_ohm = 0.005/abs(i(vs_vcm_msb))
echo "ron_vcm_msb_ohm = $&ron_vcm_msb_ohm"
let ron_vcm_lsb_ohm = 0.005/abs(i(vs_vcm_lsb))
echo "ron_vcm_lsb_ohm = $&ron_vcm_lsb_ohm"
let ron_reset_ohm = 0.005/abs(i(vs_reset))
echo "ron_reset_ohm = $&ron_reset_ohm"
let ron_sampler_ph2_ohm = 0.005/abs(i(vs_sampler_ph2))
echo "ron_sampler_ph2_ohm = $&ron_sampler_ph2_ohm"
let ron_cmp_node_ohm = 0.005/abs(i(vs_cmp_node))
echo "ron_cmp_node_ohm = $&ron_cmp_node_ohm"

* Sampler input gate over 0.45 to 1.35 V
dc vl_sampler_in 0.45 1.35 0.01
let ron_in = 0.005/abs(i(vs_sampler_in))
meas dc ron_sampler_in_ohm max ron_in
meas dc ron_sampler_in_mid_ohm find ron_in at=0.9
meas dc ron_sampler_in_low_ohm find ron_in at=0.45
meas dc ron_sampler_in_high_ohm find ron_in at=1.35
.endc
.end
