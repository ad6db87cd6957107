* sar_ctrl in d_cosim

* Clock-to-output by port group
* Slow corner of the routed logic (ss_n40C_1v60, 5 % derate), from the flow run named in
* doc/records/flow.rst: the slowest port of each group from its launching edge, which is
* the falling edge for ph1, ph1e and rst and the rising edge for the rest. tco_dac is the
* slower of up (2.81 ns) and dn (2.82 ns).
* The flow does not time data and valid against the analog side, so they take the worst.
.param tco_ph1=2.45n tco_ph1e=2.70n tco_ph2=1.84n tco_rst=2.41n tco_cmp_en=1.77n
.param tco_dac=2.82n tco_code=2.82n

* d_cosim needs an output delay longer than the time step, or it cuts steps back and
* places outputs picoseconds off. It takes 0.5 ns, and the delay lines add the rest.
.param tco_cosim=0.5n

* Bridge the logic between its kit input buffers and sar_core
* clk is the logic's clock pin, already buffered by the bench, which also clocks the
* comparator clock flip-flop in sar_core.
.subckt sar_logic clk rst_n cmp ph1 ph1e ph2 rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd vss

* Buffer the logic inputs as the flip-flop pins would load them
xbuf_rst rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_2
xbuf_cmp cmp vss vss vdd vdd cmp_in sky130_fd_sc_hd__buf_2

* Convert to logic levels
aread [cmp_in rst_n_in clk] [dcmp drst dclk] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Run the control
* d_cosim takes each vector most significant bit first, out_data before out_analog.
acontrol [dcmp drst dclk]
+ [q_valid q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
+  q_dn8 q_dn7 q_dn6 q_dn5 q_dn4 q_dn3 q_dn2 q_dn1 q_dn0
+  q_up8 q_up7 q_up6 q_up5 q_up4 q_up3 q_up2 q_up1 q_up0
+  q_cmp_en q_rst q_ph2 q_ph1e q_ph1] control
.model control d_cosim simulation="$ROOT/build/rtl/sar_ctrl_cosim.so" delay={tco_cosim}

* Delay the phases
aph1 q_ph1 dph1 after_ph1
aph1e q_ph1e dph1e after_ph1e
aph2 q_ph2 dph2 after_ph2
arst q_rst drst_dac after_rst
acmp_en q_cmp_en dcmp_en after_cmp_en
.model after_ph1 d_buffer(rise_delay={tco_ph1 - tco_cosim} fall_delay={tco_ph1 - tco_cosim})
.model after_ph1e d_buffer(rise_delay={tco_ph1e - tco_cosim} fall_delay={tco_ph1e - tco_cosim})
.model after_ph2 d_buffer(rise_delay={tco_ph2 - tco_cosim} fall_delay={tco_ph2 - tco_cosim})
.model after_rst d_buffer(rise_delay={tco_rst - tco_cosim} fall_delay={tco_rst - tco_cosim})
.model after_cmp_en d_buffer(rise_delay={tco_cmp_en - tco_cosim} fall_delay={tco_cmp_en - tco_cosim})

* Delay the DAC lines
aup8 q_up8 dup8 after_dac
aup7 q_up7 dup7 after_dac
aup6 q_up6 dup6 after_dac
aup5 q_up5 dup5 after_dac
aup4 q_up4 dup4 after_dac
aup3 q_up3 dup3 after_dac
aup2 q_up2 dup2 after_dac
aup1 q_up1 dup1 after_dac
aup0 q_up0 dup0 after_dac
adn8 q_dn8 ddn8 after_dac
adn7 q_dn7 ddn7 after_dac
adn6 q_dn6 ddn6 after_dac
adn5 q_dn5 ddn5 after_dac
adn4 q_dn4 ddn4 after_dac
adn3 q_dn3 ddn3 after_dac
adn2 q_dn2 ddn2 after_dac
adn1 q_dn1 ddn1 after_dac
adn0 q_dn0 ddn0 after_dac
.model after_dac d_buffer(rise_delay={tco_dac - tco_cosim} fall_delay={tco_dac - tco_cosim})

* Delay the code and valid
ad9 q_d9 dd9 after_code
ad8 q_d8 dd8 after_code
ad7 q_d7 dd7 after_code
ad6 q_d6 dd6 after_code
ad5 q_d5 dd5 after_code
ad4 q_d4 dd4 after_code
ad3 q_d3 dd3 after_code
ad2 q_d2 dd2 after_code
ad1 q_d1 dd1 after_code
ad0 q_d0 dd0 after_code
avalid q_valid dvalid after_code
.model after_code d_buffer(rise_delay={tco_code - tco_cosim} fall_delay={tco_code - tco_cosim})

* Drive the analog side with 100 ps edges
adrive [dph1 dph1e dph2 drst_dac dcmp_en
+ dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+ ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+ dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid]
+ [ph1 ph1e ph2 rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.ends sar_logic
