* vco_core with its pair alone on the tail
.subckt vco_core vdd vss tankp tankn vctrl iref tail0 tail1 tail2 tail3 tail4 band0 band1 band2
X33 tankn tankp tail tail sg13_lv_pmos w=2.25u l=0.13u rfmode=1
X36 tail tankn tankp tail sg13_lv_pmos w=2.25u l=0.13u rfmode=1
.ends
