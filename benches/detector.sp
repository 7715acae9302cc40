* klovco detector against replica with the tank swinging

.param low_swing=0.5
.param high_swing=0.7
.param low_end=12.5n
.param high_end=20.5n

* supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref iref 0 50u
vdet_source vdet_far 0 0.6
rdet vdet_far vdet 1k
vthr_source vthr_far 0 0.75
rthr vthr_far vthr 1k

* mirror master for iref
* A copy of the core's master in place of the core at rest, which made the run three times longer
xmaster iref iref vdd vdd sg13_lv_pmos w=6u l=0.25u

* tank, 12 GHz differential sine through the lines' 50 ohm
* The swing steps from 0.5 to 0.7 V peak, across the trip near 0.6 V at tt. Each step is held
* 8 ns, four time constants of the hold node against the followers' conductance at the peaks.
* That time constant is 2 ns, and halving the gate bias resistors left it unchanged.
venvelope envelope 0 pwl(0 0 0.5n 0 1n {low_swing} {low_end} {low_swing} {low_end + 0.2n} {high_swing} {high_end} {high_swing})
bsinep sinep 0 v = v(envelope) / 2 * sin(2 * pi * 12e9 * time)
bsinen sinen 0 v = -v(envelope) / 2 * sin(2 * pi * 12e9 * time)
rsourcep sinep tankp 50
rsourcen sinen tankn 50

* blocks
xbias vdd 0 iref nbias bias
xdetector vdd 0 tankp tankn vdet vthr nbias det ref peak_detector
xbuffer vdd 0 tankp tankn outp outn nbias buffer

* comparator held in reset, as a load
* It loads det and ref as in the whole circuit but kicks neither back, so its own offset, which
* row comparator_offset holds, stays out of this bench.
vclk clk_far 0 0
rclk clk_far clk 50
xcomparator vdd 0 det ref clk out comparator

* loads and wiring, estimated, as in the whole circuit
xloadp outp 0 cap_cmim w=5.77u l=5.77u
xloadn outn 0 cap_cmim w=5.77u l=5.77u
xload outload out vdd 0 sg13g2_inv_1
cwiredet det 0 2f
cwireref ref 0 2f
cwireout out 0 2f
cwirenbias nbias 0 20f

.tran 2p {high_end} 0 2p

* margin of det over ref at rest and over the last 2 ns of each step
* 2 ns holds 48 cycles of the 24 GHz ripple.
.meas tran rest_margin find par('v(det) - v(ref)') at=0
.meas tran low_margin avg par('v(det) - v(ref)') from={low_end - 2n} to={low_end}
.meas tran high_margin avg par('v(det) - v(ref)') from={high_end - 2n} to={high_end}
.meas tran low_peak_to_peak pp par('v(tankp) - v(tankn)') from={low_end - 2n} to={low_end}
.meas tran high_peak_to_peak pp par('v(tankp) - v(tankn)') from={high_end - 2n} to={high_end}

* swing where det meets ref, between the two steps
.meas tran detector_gain param='(high_margin - low_margin) / ((high_peak_to_peak - low_peak_to_peak) / 2)'
.meas tran trip_swing_mv param='(low_peak_to_peak / 2 - low_margin / detector_gain) * 1e3'

* share of the offset at rest, referred to the swing by the gain at the trip
* Row comparator_offset holds the offset at rest already, so the row here takes what is left.
.meas tran rest_margin_mv param='rest_margin * 1e3'
.meas tran rest_swing_mv param='-rest_margin / detector_gain * 1e3'
.meas tran trip_beyond_rest_mv param='trip_swing_mv - rest_swing_mv'

.save v(det) v(ref) v(tankp) v(tankn)
.end
