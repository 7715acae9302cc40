* klovco top level
.include klovco_logic.spice

.subckt klovco vdd vss vctrl band0 band1 band2 iref vdet vthr clk rst_n en outp outn
+ code0 code1 code2 code3 code4 done fail

* band drive
* inv_1 takes the pin's load off the bench, inv_2 drives the 10 to 40 um band switches
xbandin0 bandb0 band0 vdd vss sg13g2_inv_1
xbandin1 bandb1 band1 vdd vss sg13g2_inv_1
xbandin2 bandb2 band2 vdd vss sg13g2_inv_1
xbanddrive0 bandgate0 bandb0 vdd vss sg13g2_inv_2
xbanddrive1 bandgate1 bandb1 vdd vss sg13g2_inv_2
xbanddrive2 bandgate2 bandb2 vdd vss sg13g2_inv_2

* oscillator
xcore vdd vss tankp tankn vctrl iref tail0 tail1 tail2 tail3 tail4 bandgate0 bandgate1 bandgate2 vco_core
xlinep tankp vss tline
xlinen tankn vss tline

* swing detection
xbias vdd vss iref nbias bias
xdetector vdd vss tankp tankn vdet vthr nbias det ref peak_detector
xcomparator vdd vss det ref clk cmp comparator

* output
xbuffer vdd vss tankp tankn outp outn nbias buffer

* calibration logic
xlogic vdd vss clk rst_n en cmp tail0 tail1 tail2 tail3 tail4 code0 code1 code2 code3 code4 done fail klovco_logic

* wiring between blocks, estimated
xwiredet det vss cparasitic c=2f
xwireref ref vss cparasitic c=2f
xwirecmp cmp vss cparasitic c=2f
xwirenbias nbias vss cparasitic c=20f
.ends
