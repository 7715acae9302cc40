* klovco varactor C and Q at 12 GHz against vctrl
.include ../cells/vco_core.spice

.param vdd=1.2

* Hold the gates at the tank's DC level, which the shorted lines keep at 0 V
vctrl vctrl 0 0.6
vshort gate_short 0 dc 0 ac 1
vlong gate_long 0 dc 0 ac 1
vlongest gate_longest 0 dc 0 ac 1
vfingers gate_fingers 0 dc 0 ac 1

* the core's three varactors, one tank side
xshort vctrl gate_short vctrl vctrl sg13_lv_pmos w=5.2u l=0.15u ng=4 rfmode=1
xlong vctrl gate_long vctrl vctrl sg13_lv_pmos w=9u l=0.18u ng=4 rfmode=1
xlongest vctrl gate_longest vctrl vctrl sg13_lv_pmos w=18u l=0.25u ng=9 rfmode=1

* the longest varactor as the extraction gives it, nine one-finger devices
xfinger1 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0
xfinger2 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0
xfinger3 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0
xfinger4 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0
xfinger5 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0
xfinger6 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0
xfinger7 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0
xfinger8 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0
xfinger9 vctrl gate_fingers vctrl vctrl sg13_lv_pmos w=2u l=0.25u rfmode=1 pre_layout=0

.control
let omega = 2 * pi * 12e9
foreach level 0.2 0.4 0.6 0.8 1.0
  alter vctrl dc = $level
  ac lin 1 12e9 12e9
  let short_c_ff = imag(-i(vshort)) / omega * 1e15
  let short_q = imag(-i(vshort)) / real(-i(vshort))
  let long_c_ff = imag(-i(vlong)) / omega * 1e15
  let long_q = imag(-i(vlong)) / real(-i(vlong))
  let longest_c_ff = imag(-i(vlongest)) / omega * 1e15
  let longest_q = imag(-i(vlongest)) / real(-i(vlongest))
  let fingers_c_ff = imag(-i(vfingers)) / omega * 1e15
  let fingers_q = imag(-i(vfingers)) / real(-i(vfingers))
  echo "vctrl_v = $level"
  print short_c_ff short_q long_c_ff long_q longest_c_ff longest_q fingers_c_ff fingers_q
  destroy
end
.endc
.end
