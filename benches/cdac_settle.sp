dac half settling

.param rate=5e6
.param tclk={1/(24*rate)}
.param hold=1
.param edge=100p

* Event times
* A second run with hold=10 gives the settled value of every state. The stop time
* follows, because reset evaluates the .csparam again.
.param t_rst_off={2*tclk}
.param t_msb={4*tclk}
.param t_ret={t_msb+hold*tclk}
.param t_idle={t_ret+hold*tclk}
.param t_rst_on={t_idle+tclk}
.param t_rst_off2={t_rst_on+2*tclk}
.param t_msb_dn={t_rst_off2+2*tclk}
.param t_ret_dn={t_msb_dn+hold*tclk}
.param t_end={t_ret_dn+hold*tclk}
.csparam t_stop={t_end+tclk}

.include $ROOT/benches/sources.inc

* Control sources
vrst_in rst_in 0 pwl(0 {vdd} {t_rst_off} {vdd} {t_rst_off+edge} 0 {t_rst_on} 0 {t_rst_on+edge} {vdd}
+ {t_rst_off2} {vdd} {t_rst_off2+edge} 0)
vup8_in up8_in 0 pwl(0 0 {t_msb} 0 {t_msb+edge} {vdd} {t_ret} {vdd} {t_ret+edge} 0)
vup7_in up7_in 0 pwl(0 0 {t_ret} 0 {t_ret+edge} {vdd} {t_idle} {vdd} {t_idle+edge} 0)
vdn8_in dn8_in 0 pwl(0 0 {t_msb_dn} 0 {t_msb_dn+edge} {vdd} {t_ret_dn} {vdd} {t_ret_dn+edge} 0)
vdn7_in dn7_in 0 pwl(0 0 {t_ret_dn} 0 {t_ret_dn+edge} {vdd} {t_end} {vdd} {t_end+edge} 0)

* Control buffers
xrst_buf rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_4
xrst_inv rst_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_4
xup8_buf up8_in 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xup7_buf up7_in 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xdn8_buf dn8_in 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xdn7_buf dn7_in 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2

* Device under test
xdut top vrefp vrefn vcm rst rst_b up8 up7 0 0 0 0 0 0 0
+ dn8 dn7 0 0 0 0 0 0 0 vdd 0 cdac_half

* Coupling-capacitor side of the top
vload_hold load_hold 0 0.9
cload top load_hold 0.6p

* Array capacitance at this corner
* The cell has no pin that reaches its array alone, so a kit MIM of the same unit size and
* count is ramped beside it.
vunit_ramp unit_ramp 0 pwl(0 0 1n 1)
xunit_ref unit_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=512 m=512

* Tighten the tolerance, because the residues of interest are microvolts on a floating node
.options reltol=1e-4

.control
save v(top) v(up8_in) v(up7_in) v(dn8_in) v(dn7_in) i(vunit_ramp)

* Run with one clock per trial
echo "run: one clock per trial"
tran 5p $&t_stop 0 10p

* Mark each event at 0.5 V on its source edge, before the buffer and drivers respond
meas tran t_msb when v(up8_in)=0.5 rise=1
meas tran t_ret when v(up7_in)=0.5 rise=1
meas tran t_idle when v(up7_in)=0.5 fall=1
meas tran t_msb_dn when v(dn8_in)=0.5 rise=1
meas tran t_ret_dn when v(dn7_in)=0.5 rise=1
meas tran t_end when v(dn7_in)=0.5 fall=1
meas tran clocked_msb find v(top) at=$&t_ret
meas tran clocked_ret find v(top) at=$&t_idle
meas tran clocked_msb_dn find v(top) at=$&t_ret_dn
meas tran clocked_ret_dn find v(top) at=$&t_end
meas tran unit_charge integ i(vunit_ramp) from=0 to=2n

* Keep the results past the next run
set clocked_msb = $&clocked_msb
set clocked_ret = $&clocked_ret
set clocked_msb_dn = $&clocked_msb_dn
set clocked_ret_dn = $&clocked_ret_dn
set unit_charge = $&unit_charge

* Run with long holds for the settled values
echo "run: ten clocks per trial"
alterparam hold=10
reset
tran 5p $&t_stop 0 10p

* Mark the events again
meas tran t_msb when v(up8_in)=0.5 rise=1
meas tran t_ret when v(up7_in)=0.5 rise=1
meas tran t_idle when v(up7_in)=0.5 fall=1
meas tran t_msb_dn when v(dn8_in)=0.5 rise=1
meas tran t_ret_dn when v(dn7_in)=0.5 rise=1
meas tran t_end when v(dn7_in)=0.5 fall=1
meas tran settled_start find v(top) at=$&t_msb
meas tran settled_msb find v(top) at=$&t_ret
meas tran settled_ret find v(top) at=$&t_idle
meas tran settled_start_dn find v(top) at=$&t_msb_dn
meas tran settled_msb_dn find v(top) at=$&t_ret_dn
meas tran settled_ret_dn find v(top) at=$&t_end

* Refer the errors to the converter input
* The settled MSB step is 256 input LSB seen through the top node, so it carries C_DAC/C_top.
let lsb_top = (settled_msb - settled_start)/256
let settle_msb = abs($clocked_msb - settled_msb)/lsb_top
let settle_return = abs($clocked_ret - settled_ret)/lsb_top
let settle_msb_dn = abs($clocked_msb_dn - settled_msb_dn)/lsb_top
let settle_return_dn = abs($clocked_ret_dn - settled_ret_dn)/lsb_top
let top_lsb_uv = lsb_top*1e6
let c_dac = abs($unit_charge)

* Bit 8 holds half of C_DAC and its bottom plate swings 0.5 V
let c_top = 0.25*c_dac/(settled_msb - settled_start)
let c_dac_pf = c_dac*1e12
let c_top_pf = c_top*1e12
let c_par_ff = (c_top - c_dac - 0.6p)*1e15
let step_dn_mv = (settled_msb_dn - settled_start_dn)*1e3
echo "settle_msb_lsb = $&settle_msb"
echo "settle_return_lsb = $&settle_return"
echo "settle_msb_dn_lsb = $&settle_msb_dn"
echo "settle_return_dn_lsb = $&settle_return_dn"
echo "top_lsb_uv = $&top_lsb_uv"
echo "step_dn_mv = $&step_dn_mv"
echo "c_dac_pf = $&c_dac_pf"
echo "c_top_pf = $&c_top_pf"
echo "c_par_ff = $&c_par_ff"
.endc
.end
