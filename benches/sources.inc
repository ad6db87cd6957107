* Bench source networks

* Supplies
* The logic has its own supply, because d_cosim draws no current and the IP's power
* must not include the bridges' buffers.
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* References and input common mode through their board networks
vrefp_src vrefp_s 0 1.4
rrefp_s vrefp_s vrefp_b 10
crefp_b vrefp_b 0 100n
lrefp vrefp_b vrefp_l 1n
rrefp_l vrefp_l vrefp_m 0.5
vrefp_meter vrefp_m vrefp 0
vrefn_src vrefn_s 0 0.4
rrefn_s vrefn_s vrefn_b 10
crefn_b vrefn_b 0 100n
lrefn vrefn_b vrefn_l 1n
rrefn_l vrefn_l vrefn_m 0.5
vrefn_meter vrefn_m vrefn 0
vcm_src vcm_s 0 0.9
rcm_s vcm_s vcm_b 10
ccm_b vcm_b 0 100n
lcm vcm_b vcm_l 1n
rcm_l vcm_l vcm_m 0.5
vcm_meter vcm_m vcm 0

* Comparator-side common mode
vcmc_src vcmc_s 0 1.0
rcmc_s vcmc_s vcmc_m 100
ccmc_b vcmc_m 0 10n
vcmc_meter vcmc_m vcmc 0

* Bias current into the pin
ibias_src 0 ibias_s 10u
rbias_s ibias_s 0 1meg
vbias_meter ibias_s ibias 0
