* sar_core

.subckt sar_core vinp vinn vrefp vrefn vcm vcmc ibias ph1 ph1e ph2 rst clk cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp vdd vss

* Phase drivers
* Each true phase goes through two inverters and its complement through three, so the
* pair crosses within one gate delay; the last stage is sized for the gate it drives.
xph1_a ph1 vss vss vdd vdd ph1_n sky130_fd_sc_hd__inv_2
xph1_t ph1_n vss vss vdd vdd ph1_t sky130_fd_sc_hd__inv_8
xph1_c ph1_t vss vss vdd vdd ph1_b sky130_fd_sc_hd__inv_8
xph2_a ph2 vss vss vdd vdd ph2_n sky130_fd_sc_hd__inv_2
xph2_t ph2_n vss vss vdd vdd ph2_t sky130_fd_sc_hd__inv_4
xph2_c ph2_t vss vss vdd vdd ph2_b sky130_fd_sc_hd__inv_4
xrst_a rst vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_2
xrst_t rst_n vss vss vdd vdd rst_t sky130_fd_sc_hd__inv_4
xrst_c rst_t vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_4
xph1e_a ph1e vss vss vdd vdd ph1e_b sky130_fd_sc_hd__inv_2

* Preamp connection
* conn_b is low while ph1e is high or once the top reset has opened. It takes rst_b, the
* last of the reset chain, so the preamp joins the nodes only after the top floats.
xconn_a ph1e rst_b vss vss vdd vdd conn_b sky130_fd_sc_hd__nor2_1

* Comparator clock
* The falling edge of the clock pin retimes cmp_en, so the comparator fires half a clock
* after the rising edge that moves the DAC lines and stays clocked for a whole clock. The
* sign decision then comes about 5 ns after the preamp rejoins the nodes, and each
* magnitude decision about 10 ns after its DAC lines. The flip-flop has no reset, and the
* clock edges in reset, with cmp_en low, clear it.
xclk_inv clk vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_2 $ one stage, about 0.1 ns on the comparator clock
xclk_ff clk_n cmp_en vss vss vdd vdd clk_cmp sky130_fd_sc_hd__dfxtp_4 $ x4 drive for the latch tail and clears

* Coupling block
xsample vinp vinn dacp dacn cmpp cmpn ph1_t ph1_b ph2_t ph2_b vdd vss sampler

* Comparator and its output buffer
xcompare cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd vss comparator
xcmp_buf outn vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xoutp_load outp vss vss vdd vdd outp_load sky130_fd_sc_hd__buf_2

* DAC halves
* The negative half takes up and dn swapped, so the differential moves by twice the step
* while the joined common mode stays at vcm.
xdacp dacp vrefp vrefn vcm rst_t rst_b up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss cdac_half
xdacn dacn vrefp vrefn vcm rst_t rst_b dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 vdd vss cdac_half

* Estimated wire loads
* DAC tops run about 150 um to the sampler and phases about 200 um. The comparator nodes
* are drawn with the comparator and come with its extracted netlist.
cw_dacp dacp vss 20f
cw_dacn dacn vss 20f
cw_ph1 ph1_t vss 25f
cw_ph1b ph1_b vss 25f
cw_ph2 ph2_t vss 25f
cw_ph2b ph2_b vss 25f
cw_rst rst_t vss 25f
cw_rstb rst_b vss 25f
cw_ph1e ph1e_b vss 10f
cw_conn conn_b vss 10f
cw_clk clk_cmp vss 10f
.ends sar_core
