* Core netlist shaped like Magic's extraction, for the calibration bench's tests
.subckt vco_core vdd vss tankp tankn vctrl iref tail0 tail1 tail2 tail3 tail4 band0 band1 band2
X0 tankp tankn tail tail sg13_lv_pmos w=2.25u l=0.13u
X1 tankn tankp tail tail sg13_lv_pmos w=2.25u l=0.13u
X2 tail gate4 vdd vdd sg13_lv_pmos w=16.2u l=0.25u
X3 tail gate3 vdd vdd sg13_lv_pmos w=16.2u l=0.25u
X4 tail gate4 vdd vdd sg13_lv_pmos w=16.2u l=0.25u
X5 tail gate2 vdd vdd sg13_lv_pmos w=16.2u l=0.25u
X6 tail gate1
+ vdd vdd sg13_lv_pmos w=16.2u l=0.25u
X7 tail gate0 vdd vdd sg13_lv_pmos w=16.2u l=0.25u
X8 vctrl tankp vctrl vctrl sg13_lv_pmos w=2u l=0.25u
.ends
