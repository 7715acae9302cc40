* VCO core
.subckt vco_core vdd vss tankp tankn vctrl iref tail0 tail1 tail2 tail3 tail4 band0 band1 band2

* Give every device on the tank's path rfmode=1: the kit's quasi-static default
* leaves a MOS channel lossless at 12 GHz.

* cross-coupled pair, n-well on the tail node
* 18 um in 8 fingers: calibrates band 7 at ss_hot, where 14 um
* left the tank short of the threshold at code 31; each 2 um costs about 0.13 GHz
* Bulk on the tail keeps the drain junctions reverse biased while the drains swing 0.4 V below ground.
xpairp tankp tankn tail tail sg13_lv_pmos w=18u l=0.13u ng=8 rfmode=1
xpairn tankn tankp tail tail sg13_lv_pmos w=18u l=0.13u ng=8 rfmode=1

* mirror master, 50 uA from the iref pin
* 6 um / 0.25 um: every mirror on the iref net copies this device, the servo's reference among them
xmaster iref iref vdd vdd sg13_lv_pmos w=6u l=0.25u ng=1

* DAC gate line, a strong diode master servoed to the mirror master's current
* A bit's unit gates come down from vdd onto this line, so it must take their charge and recover
* within a nanosecond or two; the 50 uA master alone took 5 to 7 ns. An open-loop copy of iref into
* the strong master spread full scale over 2.2 to 3.2 mA across the corners, since the copy's and
* the NMOS mirror's drains sit where the supply puts them. The servo compares a replica on the line
* with a copy of the master at equal drain voltages, so the line follows iref's density however
* the supply moves.
* 6 um / 0.25 um: a copy of the master, 50 uA
xreference servo iref vdd vdd sg13_lv_pmos w=6u l=0.25u ng=1
* 12.2 um / 0.2 um in 2 fingers against the units' 24 um: full scale about 2.6 mA at ss_hot with
* the units at the tail's voltage rather than at their gate's
xreplica sense dacbias vdd vdd sg13_lv_pmos w=12.2u l=0.2u ng=2
* 2 um / 0.5 um pair, equal drain voltages at balance since the sink runs at their density
xsensediode sense sense vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xsensemirror servo sense vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* 16 times the sense pair's device: about 900 uA, which the line's master needs
* 4 fingers of 8 um: each extracted finger costs every transient an evaluation
xsink dacbias servo vss vss sg13_lv_nmos w=32u l=0.5u ng=4
* 230 um / 0.2 um, 20 fingers: 900 uA near the units' density give the line about 10 mS at tt, so
* it takes a bit's gate charge fast and the servo keeps its phase margin; at 144 um the servo
* peaked 2.5 dB at ff_cold
xdacmaster dacbias dacbias vdd vdd sg13_lv_pmos w=230u l=0.2u ng=20
* 32 um / 4 um PMOS in inversion, 2 pF: holds the line while a bit's gates are pulled down from vdd
xmasterdecap vdd dacbias vdd vdd sg13_lv_pmos w=32u l=4u ng=4

* tail DAC, unit 24 um / 0.2 um in 2 fingers, 84 to 99 uA
* 90 uA: the real tank's parallel resistance needs 1.5 times the first cut's current for the same swing
* 3.5 uA/um at ss_hot: the low density keeps Vsd 50 mV above Vdsat at the slow corners' tail voltage
* 12 um fingers: the kit's model loses current on one finger wider than about 14 um, and each
* extracted finger is one more device for every transient to evaluate
* 0.2 um: shorter cuts Vdsat and gate charge, 0.18 um took the carry step to 0.55 LSB in a
* schematic mismatch sample
xunit0 tail gate0 vdd vdd sg13_lv_pmos w=24u l=0.2u ng=2
xunit1 tail gate1 vdd vdd sg13_lv_pmos w=48u l=0.2u ng=4
xunit2 tail gate2 vdd vdd sg13_lv_pmos w=96u l=0.2u ng=8
xunit3 tail gate3 vdd vdd sg13_lv_pmos w=192u l=0.2u ng=16
xunit4 tail gate4 vdd vdd sg13_lv_pmos w=384u l=0.2u ng=32

* DAC gate switches, bit 0
* Each gate goes to the line through a transmission gate, or to vdd through a pull-up,
* so no switch sits in series with the tail current.
* Switch make-before-break: the pull-up's gate falls through a slow inverter (0.15 um NMOS, 2 um
* long), so an outgoing bit keeps its current until the incoming bit's gates are down on the line.
* Without it the current fell to 0.1 mA for a nanosecond at 15 to 16. The drawn wiring on the
* pull-up's gate roughly triples the schematic's delay, which the length is sized for.
* 0.6 / 0.4 um local inverter, 3 um pass devices and 1 um pull-up for one or two units
* Pass devices of bits 0 to 3 are 1.5 times the first drawn DAC's: at ss_cold the line sits at
* 0.49 V, where both barely conduct, and bit 3's gates took 4 ns to reach it
xinvp0 tailb0 tail0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn0 tailb0 tail0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xdelayp0 offgate0 tailb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdelayn0 offgate0 tailb0 vss vss sg13_lv_nmos w=0.15u l=2u
xpassn0 dacbias tail0 gate0 vss sg13_lv_nmos w=3u l=0.13u
xpassp0 dacbias tailb0 gate0 vdd sg13_lv_pmos w=3u l=0.13u
xoff0 gate0 offgate0 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DAC gate switches, bit 1
xinvp1 tailb1 tail1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn1 tailb1 tail1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xdelayp1 offgate1 tailb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdelayn1 offgate1 tailb1 vss vss sg13_lv_nmos w=0.15u l=2u
xpassn1 dacbias tail1 gate1 vss sg13_lv_nmos w=3u l=0.13u
xpassp1 dacbias tailb1 gate1 vdd sg13_lv_pmos w=3u l=0.13u
xoff1 gate1 offgate1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DAC gate switches, bit 2
* 6 um pass devices: 4 units' gates
xinvp2 tailb2 tail2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn2 tailb2 tail2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xdelayp2 offgate2 tailb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdelayn2 offgate2 tailb2 vss vss sg13_lv_nmos w=0.15u l=2u
xpassn2 dacbias tail2 gate2 vss sg13_lv_nmos w=6u l=0.13u
xpassp2 dacbias tailb2 gate2 vdd sg13_lv_pmos w=6u l=0.13u
xoff2 gate2 offgate2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DAC gate switches, bit 3
* NMOS pass device twice the PMOS: near the line's 0.49 V at the slow corners the PMOS barely conducts
* 2 um pull-up: 8 units' gates off within 2 ns after the delay
xinvp3 tailb3 tail3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn3 tailb3 tail3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xdelayp3 offgate3 tailb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdelayn3 offgate3 tailb3 vss vss sg13_lv_nmos w=0.15u l=2u
xpassn3 dacbias tail3 gate3 vss sg13_lv_nmos w=24u l=0.13u ng=6
xpassp3 dacbias tailb3 gate3 vdd sg13_lv_pmos w=12u l=0.13u ng=3
xoff3 gate3 offgate3 vdd vdd sg13_lv_pmos w=2u l=0.13u

* DAC gate switches, bit 4
* 32 and 16 um pass devices bring 16 units' gates onto the line within 1.5 ns at ss_cold
* 0.8 um delay: bits 0 to 3 come on faster than bit 4, and its 4 um pull-up's gate is four times larger
xinvp4 tailb4 tail4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn4 tailb4 tail4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xdelayp4 offgate4 tailb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdelayn4 offgate4 tailb4 vss vss sg13_lv_nmos w=0.15u l=0.8u
xpassn4 dacbias tail4 gate4 vss sg13_lv_nmos w=32u l=0.13u ng=8
xpassp4 dacbias tailb4 gate4 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xoff4 gate4 offgate4 vdd vdd sg13_lv_pmos w=4u l=0.13u

* varactors, gates on the tank, source, drain and n-well on vctrl
* Three lengths: the longer the finger, the more swing per fF of minimum capacitance and the lower
* its Q (one-finger devices at tt, 12 GHz: 1.4, 1.0 and 0.66 fF of minimum capacitance per fF of
* swing, Q 19 to 43, 9 to 31 and 4 to 15 at 0.15, 0.18 and 0.25 um). Most of the swing is at
* 0.25 um, for a band range of 1079 MHz small-signal in band 3 at tt and code 24 (make survey on the
* extraction), against 827 MHz with 26 um at 0.15 um and 18 um at 0.18 um.
* 5.2 um / 0.15 um: cut from 26 um, since its minimum capacitance held the centre low
* 4 fingers: with 3 its guard ring came within 0.03 um of the tank trunk's Metal1 tap (M1.b)
xvarshortp vctrl tankp vctrl vctrl sg13_lv_pmos w=5.2u l=0.15u ng=4 rfmode=1
xvarshortn vctrl tankn vctrl vctrl sg13_lv_pmos w=5.2u l=0.15u ng=4 rfmode=1
* 9 um / 0.18 um in 4 fingers: its C-V transition sits about 50 mV higher in vctrl, which widens the curve
xvarlongp vctrl tankp vctrl vctrl sg13_lv_pmos w=9u l=0.18u ng=4 rfmode=1
xvarlongn vctrl tankn vctrl vctrl sg13_lv_pmos w=9u l=0.18u ng=4 rfmode=1
* 18 um / 0.25 um in 9 fingers: most of the swing for the least minimum capacitance; with 10 um
* and 10.4 um at 0.15 um, band 4 at tt ranged only 821 MHz at its code for the +20 mV threshold
xvarlongestp vctrl tankp vctrl vctrl sg13_lv_pmos w=18u l=0.25u ng=9 rfmode=1
xvarlongestn vctrl tankn vctrl vctrl sg13_lv_pmos w=18u l=0.25u ng=9 rfmode=1

* band bank, tankp side
* Bits of 3.6, 7.1 and 14.3 fF per node at tt, fitted to the small-signal survey of the extraction
* (make survey); the first cut's 2, 4 and 8 um caps gave 1 : 2.24 : 4.35 once the switch node's wiring
* and the switch's off capacitance were in, and a 99 MHz step from band 1 to 2 at tt.
* 2 um by 2.2 um for bit 0 and 8.2 um for bit 2, against 4 um for bit 1: 1 : 2.00 : 4.02
* 0.85 um switch fingers, 1.7 um per 2 um of cap: less off-state capacitance, which is fixed load
* and held the bank's centre low, for a little less Q with the caps in
* 0.15 um / 1 um pull-up: holds the off node at vdd, so the switch junction stays reverse biased
xbandcapp0 tankp bandswp0 cap_cmim w=2u l=2.2u
xbandswp0 bandswp0 band0 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 rfmode=1
xbandupp0 bandswp0 band0 vdd vdd sg13_lv_pmos w=0.15u l=1u
xbandcapp1 tankp bandswp1 cap_cmim w=2u l=4u
xbandswp1 bandswp1 band1 vss vss sg13_lv_nmos w=6.8u l=0.13u ng=4 rfmode=1
xbandupp1 bandswp1 band1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xbandcapp2 tankp bandswp2 cap_cmim w=2u l=8.2u
xbandswp2 bandswp2 band2 vss vss sg13_lv_nmos w=13.6u l=0.13u ng=8 rfmode=1
xbandupp2 bandswp2 band2 vdd vdd sg13_lv_pmos w=0.15u l=1u

* band bank, tankn side
xbandcapn0 tankn bandswn0 cap_cmim w=2u l=2.2u
xbandswn0 bandswn0 band0 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 rfmode=1
xbandupn0 bandswn0 band0 vdd vdd sg13_lv_pmos w=0.15u l=1u
xbandcapn1 tankn bandswn1 cap_cmim w=2u l=4u
xbandswn1 bandswn1 band1 vss vss sg13_lv_nmos w=6.8u l=0.13u ng=4 rfmode=1
xbandupn1 bandswn1 band1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xbandcapn2 tankn bandswn2 cap_cmim w=2u l=8.2u
xbandswn2 bandswn2 band2 vss vss sg13_lv_nmos w=13.6u l=0.13u ng=8 rfmode=1
xbandupn2 bandswn2 band2 vdd vdd sg13_lv_pmos w=0.15u l=1u
.ends vco_core
