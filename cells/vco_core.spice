* VCO core
.subckt vco_core vdd vss tankp tankn vctrl iref tail0 tail1 tail2 tail3 tail4 band0 band1 band2

* cross-coupled pair, n-well on the tail node
* 24 um in 12 fingers: the narrowest pair that starts band 7 at ss_hot on the code trimmed in band 4
* (20 um left it barely oscillating); 65 fF per tank node with Cgd counted twice
* Bulk on the tail keeps the drain junctions reverse biased while the drains swing 0.4 V below ground.
xpairp tankp tankn tail tail sg13_lv_pmos w=24u l=0.13u ng=12
xpairn tankn tankp tail tail sg13_lv_pmos w=24u l=0.13u ng=12

* mirror master, 50 uA from the iref pin
* 3 um / 0.25 um: every mirror on the iref net copies this device
xmaster iref iref vdd vdd sg13_lv_pmos w=3u l=0.25u ng=1
* 32 um / 4 um PMOS in inversion, 2 pF: holds the mirror gate while a bit's gates are pulled down from vdd
xmasterdecap vdd iref vdd vdd sg13_lv_pmos w=32u l=4u ng=8

* tail DAC, unit 3.6 um / 0.25 um, 60 uA
* 0.25 um keeps the gate area small: bit 4 draws 0.15 pC from the reference and lifts the mirror gate
* by 35 mV, which decays in about 6 ns
* 3.6 um: Vdsat 0.26 V at ss_cold, under the 0.40 V that the tail keeps there at the final code
xunit0 tail gate0 vdd vdd sg13_lv_pmos w=3.6u l=0.25u ng=1
xunit1 tail gate1 vdd vdd sg13_lv_pmos w=7.2u l=0.25u ng=2
xunit2 tail gate2 vdd vdd sg13_lv_pmos w=14.4u l=0.25u ng=4
xunit3 tail gate3 vdd vdd sg13_lv_pmos w=28.8u l=0.25u ng=8
xunit4 tail gate4 vdd vdd sg13_lv_pmos w=57.6u l=0.25u ng=16

* DAC gate switches, bit 0
* Each gate goes to the mirror bias through a transmission gate, or to vdd through a pull-up,
* so no switch sits in series with the tail current.
* 0.6 / 0.4 um local inverter and 1 um switches: the least that drive the small unit gates of
* bits 0 to 2, so they add little charge to the mirror gate
xinvp0 tailb0 tail0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn0 tailb0 tail0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpassn0 iref tail0 gate0 vss sg13_lv_nmos w=1u l=0.13u
xpassp0 iref tailb0 gate0 vdd sg13_lv_pmos w=1u l=0.13u
xoff0 gate0 tail0 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DAC gate switches, bit 1
xinvp1 tailb1 tail1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn1 tailb1 tail1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpassn1 iref tail1 gate1 vss sg13_lv_nmos w=1u l=0.13u
xpassp1 iref tailb1 gate1 vdd sg13_lv_pmos w=1u l=0.13u
xoff1 gate1 tail1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DAC gate switches, bit 2
xinvp2 tailb2 tail2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn2 tailb2 tail2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpassn2 iref tail2 gate2 vss sg13_lv_nmos w=1u l=0.13u
xpassp2 iref tailb2 gate2 vdd sg13_lv_pmos w=1u l=0.13u
xoff2 gate2 tail2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DAC gate switches, bit 3
* 2 um pass devices: 300 fF of unit gates settle within 2 ns
xinvp3 tailb3 tail3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn3 tailb3 tail3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpassn3 iref tail3 gate3 vss sg13_lv_nmos w=2u l=0.13u
xpassp3 iref tailb3 gate3 vdd sg13_lv_pmos w=2u l=0.13u
xoff3 gate3 tail3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DAC gate switches, bit 4
xinvp4 tailb4 tail4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn4 tailb4 tail4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpassn4 iref tail4 gate4 vss sg13_lv_nmos w=2u l=0.13u
xpassp4 iref tailb4 gate4 vdd sg13_lv_pmos w=2u l=0.13u
xoff4 gate4 tail4 vdd vdd sg13_lv_pmos w=1u l=0.13u

* varactors, lower half, gates on the tank
* 5.75 um / 0.5 um: C-V ratio 3.4, about half of the 42 fF swing per side
xvarlowp vctrl tankp vctrl vctrl sg13_lv_pmos w=5.75u l=0.5u ng=5
xvarlown vctrl tankn vctrl vctrl sg13_lv_pmos w=5.75u l=0.5u ng=5

* varactors, upper half, gates coupled to the tank and held at 0.3 vdd
* Gate length moves the C-V transition by only 50 mV, so this half's gates sit 0.3 V above
* the tank instead, which centres its transition 0.3 V higher in vctrl.
* 9.6 x 9.6 um, 140 fF: three times the varactor's largest capacitance, so little swing is lost
xcoupp tankp varyp cap_cmim w=9.6u l=9.6u
xcoupn tankn varyn cap_cmim w=9.6u l=9.6u
* 8 um / 0.5 um: slightly larger than the lower half to make up for the coupling cap in series
xvarhighp vctrl varyp vctrl vctrl sg13_lv_pmos w=8u l=0.5u ng=8
xvarhighn vctrl varyn vctrl vctrl sg13_lv_pmos w=8u l=0.5u ng=8
* rhigh 0.5 x 7.35 um, 20 kohm: 3.4 ns with the coupling cap, and a loss far above the tank's 400 ohm
xgatep varyp varbias vss rhigh w=0.5u l=7.35u
xgaten varyn varbias vss rhigh w=0.5u l=7.35u

* upper varactor bias, 0.3 vdd
* rhigh 70 k over 30 k: 12 uA
xbiastop vdd varbias vss rhigh w=0.5u l=25.7u
xbiasbottom varbias vss vss rhigh w=0.5u l=11u
* 8 x 8 um, 96 fF: ties the bias node to ground at the second harmonic
xbiasdecap varbias vss cap_cmim w=8u l=8u

* band bank, tankp side
* 2.25 um square, 8 fF: with the off switch's drain in series, each step adds about 5 fF
* 10 um switch per step in 2 fingers: 70 ohm on, Q near 24 at 12 GHz, and 5 fF of drain when off
* A 7 um switch (Q near 13) left band 7 too lossy to start at ss_hot on the code trimmed in band 4.
* 0.15 um / 1 um pull-up: holds the off node at vdd, so the switch junction stays reverse biased
xbandcapp0 tankp bandswp0 cap_cmim w=2.25u l=2.25u
xbandswp0 bandswp0 band0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xbandupp0 bandswp0 band0 vdd vdd sg13_lv_pmos w=0.15u l=1u
xbandcapp1 tankp bandswp1 cap_cmim w=2.25u l=4.5u
xbandswp1 bandswp1 band1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xbandupp1 bandswp1 band1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xbandcapp2 tankp bandswp2 cap_cmim w=2.25u l=9u
xbandswp2 bandswp2 band2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xbandupp2 bandswp2 band2 vdd vdd sg13_lv_pmos w=0.15u l=1u

* band bank, tankn side
xbandcapn0 tankn bandswn0 cap_cmim w=2.25u l=2.25u
xbandswn0 bandswn0 band0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xbandupn0 bandswn0 band0 vdd vdd sg13_lv_pmos w=0.15u l=1u
xbandcapn1 tankn bandswn1 cap_cmim w=2.25u l=4.5u
xbandswn1 bandswn1 band1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xbandupn1 bandswn1 band1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xbandcapn2 tankn bandswn2 cap_cmim w=2.25u l=9u
xbandswn2 bandswn2 band2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xbandupn2 bandswn2 band2 vdd vdd sg13_lv_pmos w=0.15u l=1u

* tank wiring, estimated
* 8 fF per node: the tank nets run about 40 um across the core to the line and the loads
ctankwirep tankp vss 8f
ctankwiren tankn vss 8f
.ends vco_core
