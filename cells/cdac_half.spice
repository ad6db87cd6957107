* dac half
.subckt cdac_half top vrefp vrefn vcm rst rst_b up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss

* Reset the top plate
xreset_n top rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 280 ohm with the pmos at ss_cold, tau 1.2 ns on the 4.2 pF top
xreset_p top rst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ twice the nmos near 0.9 V

* Load the top with its route
ctop_wire top vss 15f $ estimate for the top-plate route over the array

* Hold the dummy at vcm
xdummy top vcm sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ one unit, completes 512

* Bottom-plate drivers
* The "Drive bit N" blocks are typed out by cdac_half_drivers.tcl from its size table;
* the rest of this file is hand-written.
* A reference switch closes only after vcm_gp has risen, one inverter after vcm_gn fell, so
* both halves of the vcm gate are open first. vcm_gn is a NOR of up, dn and refn_g whose
* pull-up is fed from refp_g instead of vdd, so the vcm gate closes only after refn_g has
* fallen and can rise no further than refp_g has. This replaces a sense inverter per bit.

* Switch bit 8
xcap8 top plate8 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=256 m=256 $ 256 units
cwire8 plate8 vss 15f $ route and plate to substrate
xrefp8 plate8 refp_g8 vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 265 ohm at ss_hot, tau 0.46 ns on 1.74 pF
xrefn8 plate8 refn_g8 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 195 ohm at ss_hot, tau 0.34 ns on 1.74 pF
xvcmn8 plate8 vcm_gn8 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 295 ohm at ss_hot, 560 ohm at ss_cold with the pmos
xvcmp8 plate8 vcm_gp8 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the nmos near 0.9 V

* Drive bit 8
xhub_up8 vcm_gn8 up8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of three pulls the vcm gates open
xhub_dn8 vcm_gn8 dn8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of three pulls the vcm gates open
xhub_refn8 vcm_gn8 refn_g8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the hub pmos, holds vcm_gn until refn_g is low
xhub_pup8 hub_a8 up8 refp_g8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series from refp_g onto 55 fF of vcm nmos gate and inverter
xhub_pdn8 hub_b8 dn8 hub_a8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series from refp_g onto 55 fF of vcm nmos gate and inverter
xhub_prefn8 vcm_gn8 refn_g8 hub_b8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series from refp_g onto 55 fF of vcm nmos gate and inverter
xvcm_inv_n8 vcm_gp8 vcm_gn8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 140 fF of lvt pmos gate
xvcm_inv_p8 vcm_gp8 vcm_gn8 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lifts 140 fF of lvt pmos gate before a reference closes
xrefp_nand_gate8 refp_s8 vcm_gp8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series pull 35 fF of refp gate down
xrefp_nand_up8 refp_g8 up8 refp_s8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series pull 35 fF of refp gate down
xrefp_nand_pup8 refp_g8 up8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the refp gate and, through the hub, the vcm nmos gate
xrefp_nand_pgate8 refp_g8 vcm_gp8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the refp gate and, through the hub, the vcm nmos gate
xrefn_nand_gate8 refn_s8 vcm_gp8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, loads only the refn inverter
xrefn_nand_dn8 refn_gb8 dn8 refn_s8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, loads only the refn inverter
xrefn_nand_pdn8 refn_gb8 dn8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, loads only the refn inverter
xrefn_nand_pgate8 refn_gb8 vcm_gp8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, loads only the refn inverter
xrefn_inv_n8 refn_g8 refn_gb8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds 20 fF of refn gate and the hub inputs
xrefn_inv_p8 refn_g8 refn_gb8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts 20 fF of refn gate and the hub inputs

* Switch bit 7
xcap7 top plate7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=128 m=128 $ 128 units
cwire7 plate7 vss 8f $ route and plate to substrate
xrefp7 plate7 refp_g7 vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of bit 8
xrefn7 plate7 refn_g7 vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of bit 8
xvcmn7 plate7 vcm_gn7 vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of bit 8
xvcmp7 plate7 vcm_gp7 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half of bit 8

* Drive bit 7
xhub_up7 vcm_gn7 up7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of bit 8
xhub_dn7 vcm_gn7 dn7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of bit 8
xhub_refn7 vcm_gn7 refn_g7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xhub_pup7 hub_a7 up7 refp_g7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xhub_pdn7 hub_b7 dn7 hub_a7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xhub_prefn7 vcm_gn7 refn_g7 hub_b7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xvcm_inv_n7 vcm_gp7 vcm_gn7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xvcm_inv_p7 vcm_gp7 vcm_gn7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of bit 8
xrefp_nand_gate7 refp_s7 vcm_gp7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xrefp_nand_up7 refp_g7 up7 refp_s7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xrefp_nand_pup7 refp_g7 up7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xrefp_nand_pgate7 refp_g7 vcm_gp7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 8
xrefn_nand_gate7 refn_s7 vcm_gp7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of bit 8
xrefn_nand_dn7 refn_gb7 dn7 refn_s7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of bit 8
xrefn_nand_pdn7 refn_gb7 dn7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pgate7 refn_gb7 vcm_gp7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_n7 refn_g7 refn_gb7 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of bit 8
xrefn_inv_p7 refn_g7 refn_gb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of bit 8

* Switch bit 6
xcap6 top plate6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=64 m=64 $ 64 units
cwire6 plate6 vss 5f $ route and plate to substrate
xrefp6 plate6 refp_g6 vrefp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of bit 8
xrefn6 plate6 refn_g6 vrefn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter of bit 8
xvcmn6 plate6 vcm_gn6 vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of bit 8
xvcmp6 plate6 vcm_gp6 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of bit 8

* Drive bit 6
xhub_up6 vcm_gn6 up6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_dn6 vcm_gn6 dn6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_refn6 vcm_gn6 refn_g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xhub_pup6 hub_a6 up6 refp_g6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xhub_pdn6 hub_b6 dn6 hub_a6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xhub_prefn6 vcm_gn6 refn_g6 hub_b6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xvcm_inv_n6 vcm_gp6 vcm_gn6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xvcm_inv_p6 vcm_gp6 vcm_gn6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of bit 8
xrefp_nand_gate6 refp_s6 vcm_gp6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xrefp_nand_up6 refp_g6 up6 refp_s6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xrefp_nand_pup6 refp_g6 up6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xrefp_nand_pgate6 refp_g6 vcm_gp6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of bit 8
xrefn_nand_gate6 refn_s6 vcm_gp6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_dn6 refn_gb6 dn6 refn_s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pdn6 refn_gb6 dn6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pgate6 refn_gb6 vcm_gp6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_n6 refn_g6 refn_gb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_p6 refn_g6 refn_gb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Switch bit 5
xcap5 top plate5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=32 m=32 $ 32 units
cwire5 plate5 vss 3f $ route and plate to substrate
xrefp5 plate5 refp_g5 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ scaled by weight
xrefn5 plate5 refn_g5 vrefn vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ scaled by weight
xvcmn5 plate5 vcm_gn5 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ scaled by weight
xvcmp5 plate5 vcm_gp5 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ scaled by weight

* Drive bit 5
xhub_up5 vcm_gn5 up5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_dn5 vcm_gn5 dn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_refn5 vcm_gn5 refn_g5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the hub pmos
xhub_pup5 hub_a5 up5 refp_g5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_pdn5 hub_b5 dn5 hub_a5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_prefn5 vcm_gn5 refn_g5 hub_b5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xvcm_inv_n5 vcm_gp5 vcm_gn5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth of bit 8
xvcm_inv_p5 vcm_gp5 vcm_gn5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of bit 8
xrefp_nand_gate5 refp_s5 vcm_gp5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth of bit 8
xrefp_nand_up5 refp_g5 up5 refp_s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth of bit 8
xrefp_nand_pup5 refp_g5 up5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefp_nand_pgate5 refp_g5 vcm_gp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefn_nand_gate5 refn_s5 vcm_gp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_dn5 refn_gb5 dn5 refn_s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pdn5 refn_gb5 dn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pgate5 refn_gb5 vcm_gp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_n5 refn_g5 refn_gb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_p5 refn_g5 refn_gb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Switch bit 4
xcap4 top plate4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=16 m=16 $ 16 units
cwire4 plate4 vss 3f $ route and plate to substrate
xrefp4 plate4 refp_g4 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ scaled by weight
xrefn4 plate4 refn_g4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ scaled by weight, rounded up
xvcmn4 plate4 vcm_gn4 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ scaled by weight
xvcmp4 plate4 vcm_gp4 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ scaled by weight

* Drive bit 4
xhub_up4 vcm_gn4 up4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_dn4 vcm_gn4 dn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_refn4 vcm_gn4 refn_g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the hub pmos
xhub_pup4 hub_a4 up4 refp_g4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_pdn4 hub_b4 dn4 hub_a4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_prefn4 vcm_gn4 refn_g4 hub_b4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xvcm_inv_n4 vcm_gp4 vcm_gn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xvcm_inv_p4 vcm_gp4 vcm_gn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xrefp_nand_gate4 refp_s4 vcm_gp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_up4 refp_g4 up4 refp_s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_pup4 refp_g4 up4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefp_nand_pgate4 refp_g4 vcm_gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefn_nand_gate4 refn_s4 vcm_gp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_dn4 refn_gb4 dn4 refn_s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pdn4 refn_gb4 dn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pgate4 refn_gb4 vcm_gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_n4 refn_g4 refn_gb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_p4 refn_g4 refn_gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Switch bit 3
xcap3 top plate3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8 $ 8 units
cwire3 plate3 vss 3f $ route and plate to substrate
xrefp3 plate3 refp_g3 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, tau 0.4 ns at ss_hot
xrefn3 plate3 refn_g3 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xvcmn3 plate3 vcm_gn3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ scaled by weight
xvcmp3 plate3 vcm_gp3 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ scaled by weight

* Drive bit 3
xhub_up3 vcm_gn3 up3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_dn3 vcm_gn3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_refn3 vcm_gn3 refn_g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the hub pmos
xhub_pup3 hub_a3 up3 refp_g3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_pdn3 hub_b3 dn3 hub_a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_prefn3 vcm_gn3 refn_g3 hub_b3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xvcm_inv_n3 vcm_gp3 vcm_gn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xvcm_inv_p3 vcm_gp3 vcm_gn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xrefp_nand_gate3 refp_s3 vcm_gp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_up3 refp_g3 up3 refp_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_pup3 refp_g3 up3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefp_nand_pgate3 refp_g3 vcm_gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefn_nand_gate3 refn_s3 vcm_gp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_dn3 refn_gb3 dn3 refn_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pdn3 refn_gb3 dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pgate3 refn_gb3 vcm_gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_n3 refn_g3 refn_gb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_p3 refn_g3 refn_gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Switch bit 2
xcap2 top plate2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4 $ 4 units
cwire2 plate2 vss 3f $ route and plate to substrate
xrefp2 plate2 refp_g2 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor
xrefn2 plate2 refn_g2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xvcmn2 plate2 vcm_gn2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xvcmp2 plate2 vcm_gp2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Drive bit 2
xhub_up2 vcm_gn2 up2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_dn2 vcm_gn2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_refn2 vcm_gn2 refn_g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the hub pmos
xhub_pup2 hub_a2 up2 refp_g2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_pdn2 hub_b2 dn2 hub_a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_prefn2 vcm_gn2 refn_g2 hub_b2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xvcm_inv_n2 vcm_gp2 vcm_gn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xvcm_inv_p2 vcm_gp2 vcm_gn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xrefp_nand_gate2 refp_s2 vcm_gp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_up2 refp_g2 up2 refp_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_pup2 refp_g2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefp_nand_pgate2 refp_g2 vcm_gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefn_nand_gate2 refn_s2 vcm_gp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_dn2 refn_gb2 dn2 refn_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pdn2 refn_gb2 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pgate2 refn_gb2 vcm_gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_n2 refn_g2 refn_gb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_p2 refn_g2 refn_gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Switch bit 1
xcap1 top plate1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2 $ 2 units
cwire1 plate1 vss 3f $ route and plate to substrate
xrefp1 plate1 refp_g1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor
xrefn1 plate1 refn_g1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xvcmn1 plate1 vcm_gn1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xvcmp1 plate1 vcm_gp1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Drive bit 1
xhub_up1 vcm_gn1 up1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_dn1 vcm_gn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_refn1 vcm_gn1 refn_g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the hub pmos
xhub_pup1 hub_a1 up1 refp_g1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_pdn1 hub_b1 dn1 hub_a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_prefn1 vcm_gn1 refn_g1 hub_b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xvcm_inv_n1 vcm_gp1 vcm_gn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xvcm_inv_p1 vcm_gp1 vcm_gn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xrefp_nand_gate1 refp_s1 vcm_gp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_up1 refp_g1 up1 refp_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_pup1 refp_g1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefp_nand_pgate1 refp_g1 vcm_gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefn_nand_gate1 refn_s1 vcm_gp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_dn1 refn_gb1 dn1 refn_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pdn1 refn_gb1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pgate1 refn_gb1 vcm_gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_n1 refn_g1 refn_gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_p1 refn_g1 refn_gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Switch bit 0
xcap0 top plate0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1 $ one unit
cwire0 plate0 vss 3f $ route and plate to substrate
xrefp0 plate0 refp_g0 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor
xrefn0 plate0 refn_g0 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xvcmn0 plate0 vcm_gn0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xvcmp0 plate0 vcm_gp0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* Drive bit 0
xhub_up0 vcm_gn0 up0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_dn0 vcm_gn0 dn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhub_refn0 vcm_gn0 refn_g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as the hub pmos
xhub_pup0 hub_a0 up0 refp_g0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_pdn0 hub_b0 dn0 hub_a0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xhub_prefn0 vcm_gn0 refn_g0 hub_b0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, three in series
xvcm_inv_n0 vcm_gp0 vcm_gn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xvcm_inv_p0 vcm_gp0 vcm_gn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xrefp_nand_gate0 refp_s0 vcm_gp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_up0 refp_g0 up0 refp_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefp_nand_pup0 refp_g0 up0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefp_nand_pgate0 refp_g0 vcm_gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor, also feeds the hub
xrefn_nand_gate0 refn_s0 vcm_gp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_dn0 refn_gb0 dn0 refn_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pdn0 refn_gb0 dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_nand_pgate0 refn_gb0 vcm_gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_n0 refn_g0 refn_gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefn_inv_p0 refn_g0 refn_gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

.ends cdac_half
