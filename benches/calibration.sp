* klovco calibration from enable, whole circuit at transistor level
.include ../cells/klovco.spice

.param thr_offset=0
.param vdd=1.2
.param enable_at=10n
.param kick_at=36n
* 4 uA for 20 ps, the same in every run
.param kick_amp=4u

* supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref iref 0 50u
vdet_source vdet_far 0 0.6
rdet vdet_far vdet 1k
vthr_source vthr_far 0 {0.75 + thr_offset}
rthr vthr_far vthr 1k
vctrl_source vctrl_far 0 0.6
rctrl vctrl_far vctrl 1k

* clock and control, 50 ohm sources with 20 ps edges
vclk clk_far 0 pulse(0 {vdd} 5n 20p 20p 4.98n 10n)
rclk clk_far clk 50
vrst rst_far 0 pwl(0 0 7n 0 7.05n {vdd})
rrst rst_far rst_n 50
ven en_far 0 pwl(0 0 {enable_at} 0 {enable_at + 50p} {vdd})
ren en_far en 50

* covering band of the corner, from the tuning bench
* Tell the corners apart by their supply: band 1 at 1.32 V (ff_cold), band 2 at 1.2 and 1.08 V (tt, ss_hot, ss_cold)
.param band0_level={vdd > 1.26 ? vdd : 0}
.param band1_level={vdd > 1.26 ? 0 : vdd}
vband0 band0_far 0 {band0_level}
vband1 band1_far 0 {band1_level}
vband2 band2_far 0 0
rband0 band0_far band0 50
rband1 band1_far band1 50
rband2 band2_far band2 50

* start-up kick into one tank node every 5 ns: 0.1 fC, about 0.5 mV on the node's 0.2 pF,
* a few times its kT/C noise
* Repeat it as the noise would be there: a trial above the start code may follow one below it,
* and a single kick left that trial to start from rest
ikick 0 xdut.tankp pulse(0 {kick_amp} {kick_at} 5p 5p 20p 5n)

xdut vdd 0 vctrl band0 band1 band2 iref vdet vthr clk rst_n en outp outn
+ code0 code1 code2 code3 code4 done fail klovco

* loads: 50 fF per output side, test pins into 5 fF
xloadp outp 0 cap_cmim w=5.77u l=5.77u
xloadn outn 0 cap_cmim w=5.77u l=5.77u
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
cdone done 0 5f
cfail fail 0 5f

.control
save v(xdut.tankp) v(xdut.tankn) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(fail) i(vsupply)
save v(vdd) v(xdut.xcore.tail)
* Restore the analog truncation tolerance, which the event-driven devices lower to 1
set xtrtol=7
* Keep the analysis here alone, since a .tran line as well makes batch mode run it twice
* Stop 400 ns after enable, the end of the specification's window: the swing and power are taken
* over the last 20 and 30 ns, when a code near the start code has had time to settle
tran 2p 410n 0 2p
set wr_singlescale
set wr_vecnames
let tail_vsd = v(vdd) - v(xdut.xcore.tail)
wrdata calibration.txt i(vsupply) v(xdut.tankp) v(xdut.tankn) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(fail) tail_vsd
.endc
