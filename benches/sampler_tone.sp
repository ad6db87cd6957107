* sampler tone
.param rate=5e6
.param frames=4096
.param bin=1879
.param period={1/rate}
.param tclk={1/(24*rate)}
.param edge=100p
.param fin={bin/frames*rate}
.param vpeak=0.4455

* frame 0 starts early so that edge 3.9 of frame n, just before the sign decision, falls at (n+1)*period
.param start={period-3.9*tclk}

* supplies
vvdd vdd 0 {vdd}
vcmsrc cmsrc 0 0.9
rcmsrc cmsrc cmboard 10
ccmboard cmboard 0 100n
lcm cmboard cmwire 1n
rcm cmwire vcm 0.5
vcmcsrc cmcsrc 0 1.0
rcmc cmcsrc vcmc 100
ccmc vcmc 0 10n

* differential tone at -1 dBFS
vtonep tonep 0 sin(0.9 {vpeak} {fin})
vtonen tonen 0 sin(0.9 {-vpeak} {fin})
rtonep tonep vinp 50
rtonen tonen vinn 50

* phases, track state from time zero
vph1 ph1src 0 pulse({vdd} 0 {start+2.5*tclk-edge/2} {edge} {edge} {21*tclk-edge} {period})
vph1e ph1esrc 0 pulse({vdd} 0 {start+2*tclk-edge/2} {edge} {edge} {21.5*tclk-edge} {period})
vph2 ph2src 0 pulse(0 {vdd} {start+3*tclk-edge/2} {edge} {edge} {20*tclk-edge} {period})
vrst rstsrc 0 pulse({vdd} 0 {start+3.5*tclk-edge/2} {edge} {edge} {20*tclk-edge} {period})
rph1 ph1src ph1in 50
rph1e ph1esrc ph1ein 50
rph2 ph2src ph2in 50
rrst rstsrc rstin 50

* phase buffers
xbph1 ph1in 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_2
xiph1 ph1in 0 0 vdd vdd ph1_b sky130_fd_sc_hd__inv_2
xiph1e ph1ein 0 0 vdd vdd ph1e_b sky130_fd_sc_hd__inv_2
xbph2 ph2in 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_2
xiph2 ph2in 0 0 vdd vdd ph2_b sky130_fd_sc_hd__inv_2
xbrst rstin 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xirst rstin 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2

xdut vinp vinn dacp dacn cmpp cmpn ph1 ph1_b ph2 ph2_b vdd 0 sampler

* comparator side
xswp cmpp ph1e_b vcmc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn cmpn ph1e_b vcmc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cinp cmpp 0 0.1p
cinn cmpn 0 0.1p

* dac side
xcdacp dacp vcm sky130_fd_pr__cap_mim_m3_1 w=37.27 l=37.27
xcdacn dacn vcm sky130_fd_pr__cap_mim_m3_1 w=37.27 l=37.27
xrstpn dacp rst vcm 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrstpp dacp rst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrstnn dacn rst vcm 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrstnp dacn rst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* one output point a frame at edge 3.9, frame 0 left out as warm-up
.option interp reltol=1e-3
.tran {period} {(frames+1)*period} {period} 2n
.csparam bin={bin}
.csparam peak={2*vpeak}

.control
save v(cmpp) v(cmpn)
run
let held = v(cmpp) - v(cmpn)
let count = length(held)
echo "frames recorded: $&count"
echo "# tone_bin $&bin" > sampler_tone.txt
echo "# input_peak $&peak" >> sampler_tone.txt
set appendwrite
wrdata sampler_tone.txt held
.endc
.end
