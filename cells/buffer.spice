* Output buffer
.subckt buffer vdd vss inp inn outp outn nbias

* input coupling
* 10 x 10 um, 150 fF: three times the gate load, so most of the tank's swing reaches the gates
xcinp inp gatep cap_cmim w=10u l=10u
xcinn inn gaten cap_cmim w=10u l=10u

* gate bias
* 1.3 k over 3.9 k of rppd: gates at 0.75 vdd, the highest that keeps the pair saturated at the output's trough
xrtop vdd gatebias vss rppd w=0.5u l=5u b=0
xrbot gatebias vss vss rppd w=0.5u l=15u b=0
* 20 x 20 um, 600 fF: holds the bias node quiet against the gates' kickback
xcbias gatebias vss cap_cmim w=20u l=20u
* 20 kohm: coupling pole near 50 MHz, far under 12 GHz
xrgp gatebias gatep vss rppd w=0.5u l=38u b=0
xrgn gatebias gaten vss rppd w=0.5u l=38u b=0

* input pair
* 8 um in 4 fingers: a 12 um pair lowered every band by another 0.11 GHz, and the
* first cut's 24 um took 33 fF and 900 ohm from each tank node once rfmode=1 gave its gates resistance
xpairp outn gatep tail vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xpairn outp gaten tail vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1

* loads
* rppd 2 x 1.2 um, about 160 ohm: with 50 fF and the drains, a pole near 14 GHz
xloadp vdd outp vss rppd w=2u l=1.2u b=0
xloadn vdd outn vss rppd w=2u l=1.2u b=0

* output wiring, estimated
xwirep outp vss cparasitic c=5f
xwiren outn vss cparasitic c=5f

* tail
* 80 times the bias unit: 4 mA
xtail tail nbias vss vss sg13_lv_nmos w=640u l=0.5u ng=80
.ends
