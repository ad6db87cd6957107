sar_adc noise of the sampler and the comparator preamp, for the model

.param edge=100p

.include $ROOT/cells/sar_core.spice
.include $ROOT/benches/sources.inc

* Held inputs at zero
vinp_src vinp_s 0 dc 0.9 ac 1
vinn_src vinn_s 0 0.9
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* Track state
vph1 ph1 0 {vdd}
vph1e ph1e 0 {vdd}
vph2 ph2 0 0
vrst rst 0 {vdd}
vcmp_en cmp_en 0 0
vbits bits 0 0

* Comparator clock flip-flop without a clock edge
* Its slave latch holds either state at the operating point, and without a guess the
* solver needed a transient start at ss_hot. The nodeset picks the low state. The state
* moves the sampled noise by 0.004 % at tt (comparator clock forced high against low),
* and the preamp noise comes from its own comparator below.
vclk clk 0 0
.nodeset v(xcore.clk_cmp)=0

xcore vinp vinn vrefp vrefn vcm vcmc ibias ph1 ph1e ph2 rst clk cmp_en
+ bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits
+ cmp vdd 0 sar_core

* Sampled difference
* The charge that node X keeps when ph1e opens is Cc times the plate-to-node difference of
* each side, so their differential is the held input's noise.
eplate_p held_p 0 xcore.xsample.bp xcore.cmpp 1
eheld held held_p xcore.cmpn xcore.xsample.bn 1

* Comparator preamp alone, its inputs driven, latch in reset
* The node switches are open and the connection switches closed, as in the conversion.
vpre_cm pre_n 0 1.0
vpre_diff pre_p pre_n dc 0 ac 1
vpre_ph1e pre_ph1e_b 0 {vdd}
vpre_conn pre_conn_b 0 0
vpre_clk pre_clk 0 0
ipre_bias 0 pre_ibias 10u
xpre pre_p pre_n vcmc pre_ph1e_b pre_conn_b pre_clk pre_ibias pre_outp pre_outn vdd 0 comparator

.control
* Integrate the sampled noise and the preamp output noise
* Each noise run leaves a spectrum and an integral plot, noise2 and noise4 here.
* Both bandwidths lie far inside the 1 THz top of the sweep. KLU is off, because it breaks
* .noise.
noise v(held) vinp_src dec 10 1k 1T
let sampled_v = noise2.onoise_total
echo "sampled_v = $&sampled_v" > noise.txt
noise v(xpre.amp_p, xpre.amp_n) vpre_diff dec 10 1k 1T
let preamp_out_v = noise4.onoise_total
echo "preamp_out_v = $&preamp_out_v" >> noise.txt

* Preamp gain at low frequency
ac lin 1 1k 1k
let preamp_gain = abs(v(xpre.amp_p) - v(xpre.amp_n))
echo "preamp_gain = $&preamp_gain" >> noise.txt
.endc

.end
