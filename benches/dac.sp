* klovco tail DAC steps, vco_core alone

* supply and reference current
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref iref 0 dc 50u ac 1

* core with its tank nodes at the lines' DC level
xcore vdd 0 tankp tankn vctrl iref tail0 tail1 tail2 tail3 tail4 band0 band1 band2 vco_core
rlinep tankp tank_dc 1
rlinen tankn tank_dc 1
vtank tank_dc 0 0
vctrl_source vctrl_far 0 0.6
rctrl vctrl_far vctrl 100
xctrlshunt vctrl 0 cap_cmim w=25.8u l=25.8u

* Hold the tail where the oscillating core holds it at this corner (tail_v, the corner's parameter)
vtail xcore.tail 0 {tail_v}

* code drive through kit inverters, bands off
xtaildrive0 tail0 code0 vdd 0 sg13g2_inv_1
xtaildrive1 tail1 code1 vdd 0 sg13g2_inv_1
xtaildrive2 tail2 code2 vdd 0 sg13g2_inv_1
xtaildrive3 tail3 code3 vdd 0 sg13g2_inv_1
xtaildrive4 tail4 code4 vdd 0 sg13g2_inv_1
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
xbanddrive0 band0 vdd vdd 0 sg13g2_inv_1
xbanddrive1 band1 vdd vdd 0 sg13g2_inv_1
xbanddrive2 band2 vdd vdd 0 sg13g2_inv_1

.control
* Take the DAC's current from what leaves the tail node at codes 0, 15, 16 and 31
op
let supply = v(vdd_source)
set supply = "$&supply"
foreach code 0 15 16 31
  foreach bit 0 1 2 3 4
    let level = $supply * (1 - (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))))
    alter vcode$bit dc = $&level
  end
  op
  let now = i(vtail) + i(vtank)
  set current$code = "$&now"
  echo "dac: code $code, $&now A"
end

* Mean step, full scale and the carry from code 15 to 16
let lsb = ($current31 - $current0) / 31
let lsb_ua = lsb * 1e6
let full_scale_ma = $current31 * 1e3
let carry_step_lsb = ($current16 - $current15) / lsb
echo "lsb_ua = $&lsb_ua"
echo "full_scale_ma = $&full_scale_ma"
echo "carry_step_lsb = $&carry_step_lsb"

* Show the DAC line's servo stable by its closed-loop peaking from iref to the tail current, code 31
ac dec 20 1e5 1e10
let transfer = mag(i(vtail) + i(vtank))
let servo_peaking_db = 20 * log10(vecmax(transfer) / transfer[0])
echo "servo_peaking_db = $&servo_peaking_db"
.endc
.end
