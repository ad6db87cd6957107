* sampler tone
.include $ROOT/cells/sar_core.spice
.include $ROOT/benches/sources.inc

.param rate=5e6
.param frames=128
.param bin=59
.param period={1/rate}
.param tclk={1/(24*rate)}
.param edge=100p
.param fin={bin/frames*rate}
.param vpeak=0.4455

* Shift frame 0 so that edge 21.9 of frame n, once the loop has settled, falls at (n+1)*period
.param start={period-21.9*tclk}

* Differential tone at -1 dBFS
vtonep tonep 0 sin(0.9 {vpeak} {fin})
vtonen tonen 0 sin(0.9 {-vpeak} {fin})
rtonep tonep vinp 50
rtonen tonen vinn 50

* Phases of the frame, track state from time zero
vph1 ph1 0 pulse({vdd} 0 {start+2.5*tclk-edge/2} {edge} {edge} {21*tclk-edge} {period})
vph1e ph1e 0 pulse({vdd} 0 {start+2*tclk-edge/2} {edge} {edge} {21.5*tclk-edge} {period})
vph2 ph2 0 pulse(0 {vdd} {start+3*tclk-edge/2} {edge} {edge} {20*tclk-edge} {period})
vrst rst 0 pulse({vdd} 0 {start+3.5*tclk-edge/2} {edge} {edge} {20*tclk-edge} {period})
vcmp_en cmp_en 0 pulse(0 {vdd} {start+4*tclk-edge/2} {edge} {edge} {tclk-edge} {period})

* Comparator clock flip-flop
* Three sources in series give it only the clock edges it needs, where a free-running
* clock would add 48 edges a frame to the run: one falling edge at 0.5 with cmp_en low,
* which clears the state that the operating point left, then edges 4 to 5.5 of every
* frame. The comparator clock rises one inverter and flip-flop delay after the falling
* edge 4.5 and falls as long after 5.5.
vclk_clear clk clock_set pwl(0 0 {edge} {vdd} {0.5*tclk} {vdd} {0.5*tclk+edge} 0)
vclk_set clock_set clock_reset pulse(0 {vdd} {start+4*tclk-edge/2} {edge} {edge} {0.5*tclk-edge} {period})
vclk_reset clock_reset 0 pulse(0 {vdd} {start+5*tclk-edge/2} {edge} {edge} {0.5*tclk-edge} {period})

* Residue loop
* The DAC must leave each frame where a full search would, with its top at the held input
* and node X back at vcmc, because that is the state the next acquisition starts from. A
* search needs the corner's gain, so a loop stands in for it: every bit follows the sign
* decision of edge 4 from edge 5 to 23.5, and the references move apart by the loop
* level, which integrates the comparator node difference from edge 5 to 22 and is cleared
* while rst is high. The loop leaves no quantization residue.
* Near zero the references sit close to vcm, where the standard-threshold reference
* switches of the array hardly conduct at ss_cold. An integrator alone then left X up to
* 3 mV off at edge 21.9, so twice the node difference also drives the references directly.
* The integral gain is raised to match, and X ends within 0.01 mV.
vdrive drive 0 pulse(0 1 {start+5*tclk-edge/2} {edge} {edge} {18.5*tclk-edge} {period})
vseek seek 0 pulse(0 1 {start+5*tclk} {edge} {edge} {17*tclk-edge} {period})
cloop level 0 1p
bloop level 0 i = 4e-4*(2*v(cmp)/{vdd}-1)*(v(xcore.cmpp)-v(xcore.cmpn))*v(seek) + 1e-3*v(level)*v(rst)/{vdd}
bup up 0 v = v(cmp)*v(drive)
bdn dn 0 v = ({vdd}-v(cmp))*v(drive)
brefp dac_refp 0 v = v(vcm) + v(level) - 2*(2*v(cmp)/{vdd}-1)*(v(xcore.cmpp)-v(xcore.cmpn))*v(seek)
brefn dac_refn 0 v = v(vcm) - v(level) + 2*(2*v(cmp)/{vdd}-1)*(v(xcore.cmpp)-v(xcore.cmpn))*v(seek)

xcore vinp vinn dac_refp dac_refn vcm vcmc ibias ph1 ph1e ph2 rst clk cmp_en
+ up up up up up up up up up dn dn dn dn dn dn dn dn dn cmp vdd 0 sar_core

* Keep one output point a frame at edge 21.9 and drop frame 0
.option interp reltol=1e-3
.tran {period} {(frames+1)*period} {period} 2n
.csparam bin={bin}
.csparam peak={2*vpeak}

* Read the sample on the DAC tops
* Once the loop has brought node X back to vcmc, the top difference is the charge held on X
* divided by Cc. The X difference at edge 3.9 also carries the comparator's nonlinear input
* capacitance at the X excursion, which bends it to about -45 dBc of HD3.
* Write the node difference beside it, so that the post can report what the loop left at X.
.control
save v(xcore.dacp) v(xcore.dacn) v(xcore.cmpp) v(xcore.cmpn)
run
let held = v(xcore.dacp) - v(xcore.dacn)
let node = v(xcore.cmpp) - v(xcore.cmpn)
let count = length(held)
echo "frames recorded: $&count"
echo "# tone_bin $&bin" > sampler_tone.txt
echo "# input_peak $&peak" >> sampler_tone.txt
echo "# columns time top node" >> sampler_tone.txt
set appendwrite
set wr_singlescale
wrdata sampler_tone.txt held node
.endc
.end
