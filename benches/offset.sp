* klovco threshold offset: detector, replica and comparator at rest
.include ../cells/bias.spice
.include ../cells/peak_detector.spice
.include ../cells/comparator.spice

.param settle=100n
.param ramp_start=-25m
.param ramp_stop=25m
.param ramp_time=1.25u
.param stop_at={settle + ramp_time}

* supply and reference current
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref iref 0 50u

* mirror master for iref, and the lines that short both tank nodes to vss at DC
* A copy of the core's master stands in for the core, which sits at rest with every tail unit off
* and carries no signal here. The drawn core's 86 non-quasi-static fingers made each sample cost
* about 3 CPU minutes.
xmaster iref iref vdd vdd sg13_lv_pmos w=6u l=0.25u
xlinep tankp 0 tline
xlinen tankn 0 tline

* detector bias, 1 kohm sources
vdet_source vdet_far 0 0.6
rdet vdet_far vdet 1k

* threshold ramp against vdet
* 50 mV over 1.25 us, 0.4 mV a clock cycle, so the hold nodes and the 5 ns
* gate bias filter lag by less than 0.2 mV
vthr_source vthr_far 0 pwl(0 {0.6 + ramp_start} {settle} {0.6 + ramp_start} {stop_at} {0.6 + ramp_stop})
rthr vthr_far vthr 1k

* clock, 100 MHz, 50 ohm source with 50 ps edges
vclk clk_far 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_far clk 50

* blocks
xbias vdd 0 iref nbias bias
xdetector vdd 0 tankp tankn vdet vthr nbias det ref peak_detector
xcomparator vdd 0 det ref clk out comparator

* wiring between blocks, estimated
cwiredet det 0 2f
cwireref ref 0 2f
cwireout out 0 3f
cwirenbias nbias 0 20f

* load: one kit cell input
xload outload out vdd 0 sg13g2_inv_1

* Integrate with gear here: trap stopped one mismatch sample at tt with "timestep too small"
* while the latch regenerated, and no 12 GHz tank runs in this bench
.option method=gear

* half the supply, for the trip
ehalf half 0 vdd 0 0.5

* Stop the run at the trip, 0.5 to 0.9 us into its 1.35 us; the numbers repeat the .param lines
* trip: first low output after the settling time
* The output moves once a cycle, so the figure is high by up to 0.4 mV.
.control
stop when time > 100n when v(out) < 0.3
tran 20p 1.35u 0 1n
meas tran trip_time when v(out)=v(half) fall=1 td=100n
let offset_mv = (-25m + (trip_time - 100n) * 50m / 1.25u) * 1e3
print offset_mv
.endc

.save v(out) v(half) v(vthr) v(vdet) v(det) v(ref)
.end
