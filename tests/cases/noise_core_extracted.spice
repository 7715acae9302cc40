* vco_core as Magic extracts it, a few devices of each kind
.subckt vco_core vdd vss tankp tankn vctrl iref tail0 tail1 tail2 tail3 tail4 band0 band1 band2
X0 vdd band0 bandswn0 vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0 rfmode=1
X1 vctrl tankp vctrl vctrl sg13_lv_pmos ad=0.4275p pd=2.63u as=38.754p ps=0.3894m w=2.25u l=0.18u pre_layout=0 rfmode=1
X3 tailb0 tail0 vss vss sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X5 vdd gate2 tail vdd sg13_lv_pmos ad=2.052p pd=11.18u as=2.052p ps=11.18u w=10.8u l=0.25u pre_layout=0
X7 tankp bandswp0 cap_cmim l=2u w=2u
X25 tail gate4 vdd vdd sg13_lv_pmos ad=2.052p pd=11.18u
+ as=2.052p ps=11.18u w=10.8u l=0.25u pre_layout=0
X33 tankn tankp tail tail sg13_lv_pmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.13u pre_layout=0 rfmode=1
X36 tail tankn tankp tail sg13_lv_pmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.13u pre_layout=0 rfmode=1
X40 tail tail tail tail sg13_lv_pmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.13u pre_layout=0 rfmode=1
C0 tail vdd 8.05976e-14
C1 tail tankp 6.19429e-15
.ends

.subckt tline line vss
X0 tail line vss vss sg13_lv_nmos w=1u l=0.13u
.ends
