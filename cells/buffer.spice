* Output buffer
.subckt buffer vdd vss inp inn outp outn nbias

* input coupling
* 10 x 10 um, 150 fF: ten times the first stage's gate load, so 0.9 of the tank's swing reaches the gates
xcinp inp gatep cap_cmim w=10u l=10u
xcinn inn gaten cap_cmim w=10u l=10u

* gate bias, shared by both stages
* 1.7 k over 8.8 k of rppd: gates at 0.84 vdd. At 0.9 vdd the swing at ss_hot gained 2 mV
* for 0.6 mA more and more capacitance on the tank.
xrtop vdd gatebias vss rppd w=0.5u l=3u b=0
xrbot gatebias vss vss rppd w=0.5u l=17u b=0
* 20 x 20 um, 600 fF: holds the bias node quiet against the gates' kickback
xcbias gatebias vss cap_cmim w=20u l=20u
* 10 kohm: coupling pole near 100 MHz. A shorter resistor loads the tank with its loss, a longer
* one with its own capacitance.
xrgp gatebias gatep vss rppd w=0.5u l=20u b=0
xrgn gatebias gaten vss rppd w=0.5u l=20u b=0

* first stage
* 6.9 um in 3 fingers of 2.3 um: the widest pair that, with its neutralization, loads each tank
* node no more than the single 8 um stage did (13 fF at ss_hot)
xfirstp middlen gatep firsttail vss sg13_lv_nmos w=6.9u l=0.13u ng=3 rfmode=1
xfirstn middlep gaten firsttail vss sg13_lv_nmos w=6.9u l=0.13u ng=3 rfmode=1
* 1.14 um square, 2 fF, the kit's smallest: cancels the gate-drain Miller current, which through
* the lagging load made the input 1.7 times as lossy
xneutralp gatep middlep cap_cmim w=1.14u l=1.14u
xneutraln gaten middlen cap_cmim w=1.14u l=1.14u
* rppd 1 x 2.4 um, about 690 ohm: larger loads gain no more at ss_hot, since the drains near triode
xfirstloadp vdd middlep vss rppd w=1u l=2.4u b=0
xfirstloadn vdd middlen vss rppd w=1u l=2.4u b=0
* 40 times the bias unit: 1.9 mA at tt, 1.2 mA at ss where the tail runs in triode
xfirsttail firsttail nbias vss vss sg13_lv_nmos w=320u l=0.5u ng=40

* stage coupling
* 20 x 20 um, 600 fF: twenty times the second stage's gate load
xcmiddlep middlep secondgatep cap_cmim w=20u l=20u
xcmiddlen middlen secondgaten cap_cmim w=20u l=20u
* 10 kohm from the shared gate bias: coupling pole near 27 MHz
xrsecondp gatebias secondgatep vss rppd w=0.5u l=20u b=0
xrsecondn gatebias secondgaten vss rppd w=0.5u l=20u b=0

* stage wiring, estimated
xwiremiddlep middlep vss cparasitic c=3f
xwiremiddlen middlen vss cparasitic c=3f
xwiresecondp secondgatep vss cparasitic c=2f
xwiresecondn secondgaten vss cparasitic c=2f

* second stage
* 18 um in 3 fingers of 6 um: a wider pair loads the first stage more than it gains, and more
* fingers add gate capacitance
xsecondp outn secondgatep secondtail vss sg13_lv_nmos w=18u l=0.13u ng=3 rfmode=1
xsecondn outp secondgaten secondtail vss sg13_lv_nmos w=18u l=0.13u ng=3 rfmode=1

* loads
* rppd 2 x 1.7 um, about 255 ohm: with the pair's output conductance and 84 fF of load,
* wiring and drains, the output pole sits near 13 GHz at tt
xloadp vdd outp vss rppd w=2u l=1.7u b=0
xloadn vdd outn vss rppd w=2u l=1.7u b=0

* output wiring, estimated
xwirep outp vss cparasitic c=5f
xwiren outn vss cparasitic c=5f

* second tail
* 85 times the bias unit: 4.5 mA at tt, 3.2 mA at ss where the tail runs in triode. At 100 units
* the pair ran in triode at fast MOS against slow passives.
xsecondtail secondtail nbias vss vss sg13_lv_nmos w=680u l=0.5u ng=85
.ends
