switch on-resistance

.include $ROOT/benches/sources.inc

* Force each switch 5 mV off its level
* Every switch is closed in its own cell, and a 5 mV source from the level pin to the
* inner node on the far side of the switch gives the on-resistance from its current.
* The sources sit after the board networks, so the network drop does not enter the figure.

* vrefp switches, bits 8 and 0
xdac_up top_up vrefp vrefn vcm vdd 0 vdd 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 0 0 0 vdd 0 cdac_half
vs_refp_msb xdac_up.plate8 vrefp 5m
vs_refp_lsb xdac_up.plate0 vrefp 5m

* vrefn switches, bits 8 and 0
xdac_dn top_dn vrefp vrefn vcm vdd 0 0 0 0 0 0 0 0 0 0
+ vdd 0 0 0 0 0 0 0 vdd vdd 0 cdac_half
vs_refn_msb xdac_dn.plate8 vrefn 5m
vs_refn_lsb xdac_dn.plate0 vrefn 5m

* vcm gates and top-plate reset
xdac_vcm top_vcm vrefp vrefn vcm vdd 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 vdd 0 cdac_half
vs_vcm_msb xdac_vcm.plate8 vcm 5m
vs_vcm_lsb xdac_vcm.plate0 vcm 5m
vs_reset top_vcm vcm 5m

* Sampler input gate
* The input pin is driven straight from the swept level, without the 50 ohm of the
* converter bench, because the sweep sets the level at the switch.
vl_sampler_in sampler_in 0 0.9
xsample_in sampler_in vcm vcm vcm vcmc vcmc vdd 0 0 vdd vdd 0 sampler
vs_sampler_in xsample_in.bp sampler_in 5m

* Sampler ph2 gate
xsample_ph2 vcm vcm vcm vcm vcmc vcmc 0 vdd vdd 0 vdd 0 sampler
vs_sampler_ph2 xsample_ph2.bp vcm 5m

* Comparator node switch
xcompare cmp_node vcmc vcmc 0 vdd 0 ibias outp outn vdd 0 comparator
vs_cmp_node cmp_node vcmc 5m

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
