* Peak detector with replica
.subckt peak_detector vdd vss tankp tankn vdet vthr nbias det ref

* tank taps, estimated wire load
cwiretapp tankp vss 1f
cwiretapn tankn vss 1f

* detector coupling
* 6 x 6 um, 55 fF: ten times the gate node, so 90 % of the tank swing
* reaches the gates and each tank node sees about 5 fF
xcouplep tankp gatep cap_cmim w=6u l=6u
xcouplen tankn gaten cap_cmim w=6u l=6u

* detector gate bias
* rhigh 0.5 x 12 um, 39 kohm: a threshold step settles in 5 ns, and the
* detector costs each tank node no more than 40 kohm of loss
xbiasp vdet gatep vss rhigh w=0.5u l=12u b=0
xbiasn vdet gaten vss rhigh w=0.5u l=12u b=0

* detector followers
* 4 um / 0.25 um: 1 um2 for about 4 mV of threshold mismatch, the largest share of
* the offset; half the first cut's width gives each tank node 6 fF back
* 0.25 um keeps the channel fast at 12 GHz
* rfmode=1 on the tank's path
xfollowp vdd gatep det vss sg13_lv_nmos w=4u l=0.25u ng=2 rfmode=1
xfollown vdd gaten det vss sg13_lv_nmos w=4u l=0.25u ng=2 rfmode=1

* detector sink
* two nbias units in series, 22 uA: 8 um2 keeps the two sinks within 1 %, and
* the followers stay in weak inversion
xsinkd1 det nbias sinkd vss sg13_lv_nmos w=8u l=0.5u ng=2
xsinkd2 sinkd nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* detector hold
* 22 x 22 um, 730 fF: holds the comparator's kickback near 35 mV and the ripple
* at 24 GHz near 1 mV, and still falls 25 mV/ns when the swing drops
xholdd det vss cap_cmim w=22u l=22u

* replica coupling, input ends on vss
xcouplerp vss gaterp cap_cmim w=6u l=6u
xcouplern vss gatern cap_cmim w=6u l=6u

* replica gate bias
xbiasrp vthr gaterp vss rhigh w=0.5u l=12u b=0
xbiasrn vthr gatern vss rhigh w=0.5u l=12u b=0

* replica followers
* rfmode=0: the replica rests at DC, where rfmode only adds charge and resistance that carry no
* current, and its non-quasi-static nodes stopped a slow offset ramp with "timestep too small"
xfollowrp vdd gaterp ref vss sg13_lv_nmos w=4u l=0.25u ng=2
xfollowrn vdd gatern ref vss sg13_lv_nmos w=4u l=0.25u ng=2

* replica sink
xsinkr1 ref nbias sinkr vss sg13_lv_nmos w=8u l=0.5u ng=2
xsinkr2 sinkr nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* replica hold
xholdr ref vss cap_cmim w=22u l=22u
.ends peak_detector
