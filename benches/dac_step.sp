* klovco tail DAC code steps, vco_core alone

* supply and reference current
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref iref 0 50u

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

* Step the code 15 to 16 at 5 ns and back at 35 ns, 50 ps edges into kit inverters
xtaildrive0 tail0 code0 vdd 0 sg13g2_inv_1
xtaildrive1 tail1 code1 vdd 0 sg13g2_inv_1
xtaildrive2 tail2 code2 vdd 0 sg13g2_inv_1
xtaildrive3 tail3 code3 vdd 0 sg13g2_inv_1
xtaildrive4 tail4 code4 vdd 0 sg13g2_inv_1
vcode0 code0 0 pwl(0 0 5n 0 5.05n {vdd} 35n {vdd} 35.05n 0)
vcode1 code1 0 pwl(0 0 5n 0 5.05n {vdd} 35n {vdd} 35.05n 0)
vcode2 code2 0 pwl(0 0 5n 0 5.05n {vdd} 35n {vdd} 35.05n 0)
vcode3 code3 0 pwl(0 0 5n 0 5.05n {vdd} 35n {vdd} 35.05n 0)
vcode4 code4 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 35n 0 35.05n {vdd})
xbanddrive0 band0 vdd vdd 0 sg13g2_inv_1
xbanddrive1 band1 vdd vdd 0 sg13g2_inv_1
xbanddrive2 band2 vdd vdd 0 sg13g2_inv_1

.control
save i(vtail) i(vtank)
tran 10p 65n 0 20p
let current = i(vtail) + i(vtank)

* Settling of each step: the last time the current lies 1 % off its mean over the 2 ns before the next step
* Take the mean with meas, whose window ends exactly: a difference of the integral at the last time points
* before each end spanned up to 2.02 ns of the 20 ps time grid and read the mean up to 1 % high.
foreach step 5 35
  let start = $step * 1e-9
  let window_start = start + 28e-9
  let window_stop = start + 30e-9
  meas tran final avg current from=$&window_start to=$&window_stop
  let off = abs(current / final - 1) gt 0.01
  let last = vecmax(off * (time gt start) * (time le start + 30e-9) * time)
  let settle_ns = 1e9 * (last - start)
  if settle_ns < 0
    let settle_ns = 0
  end
  let final_ma = final * 1e3
  echo "dac_step: step at $step ns, final $&final_ma mA"
  echo "settle_ns = $&settle_ns"
end
.endc
.end
