* Calibration logic and its drive
.subckt klovco_logic vdd vss clk rst_n en cmp tail0 tail1 tail2 tail3 tail4
+ code0 code1 code2 code3 code4 done fail

* Input pins and wires, kit wire-load model
xwire_clk clk vss cparasitic c=5f
xwire_rst_n rst_n vss cparasitic c=3f
xwire_en en vss cparasitic c=3f
xwire_cmp cmp vss cparasitic c=3f

* Input thresholds
ainputs [clk rst_n en cmp] [clk_digital rst_n_digital en_digital cmp_digital] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* State machine in Icarus
* The output delay stands for the kit flop's clock-to-output at typical.
* The image is built from rtl/ by make.
acalibration [clk_digital rst_n_digital en_digital cmp_digital]
+ [tail4_digital tail3_digital tail2_digital tail1_digital tail0_digital done_digital fail_digital]
+ calibration
.model calibration d_cosim(simulation="ivlng" sim_args=["$ROOT/build/klovco_cal.vvp"] delay=200p)

* Register outputs
* An unknown output sits at mid-rail, so it shows in the analog result.
aoutputs [tail4_digital tail3_digital tail2_digital tail1_digital tail0_digital done_digital fail_digital]
+ [tail4_register tail3_register tail2_register tail1_register tail0_register done_register fail_register]
+ logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* Tail switch drive
* inv_1 then inv_4: the second stage drives the core's switch gates and the
* run to the core within 0.2 ns
xfirst0 tail0_inverted tail0_register vdd vss sg13g2_inv_1
xfirst1 tail1_inverted tail1_register vdd vss sg13g2_inv_1
xfirst2 tail2_inverted tail2_register vdd vss sg13g2_inv_1
xfirst3 tail3_inverted tail3_register vdd vss sg13g2_inv_1
xfirst4 tail4_inverted tail4_register vdd vss sg13g2_inv_1
xdrive0 tail0 tail0_inverted vdd vss sg13g2_inv_4
xdrive1 tail1 tail1_inverted vdd vss sg13g2_inv_4
xdrive2 tail2 tail2_inverted vdd vss sg13g2_inv_4
xdrive3 tail3 tail3_inverted vdd vss sg13g2_inv_4
xdrive4 tail4 tail4_inverted vdd vss sg13g2_inv_4

* Tail wires to the core, kit wire-load model
xwire_tail0 tail0 vss cparasitic c=10f
xwire_tail1 tail1 vss cparasitic c=10f
xwire_tail2 tail2 vss cparasitic c=10f
xwire_tail3 tail3 vss cparasitic c=10f
xwire_tail4 tail4 vss cparasitic c=10f

* Test pin copies
* code<i> is taken after the first tail stage, so it shows what the core gets.
xcode0 code0 tail0_inverted vdd vss sg13g2_inv_1
xcode1 code1 tail1_inverted vdd vss sg13g2_inv_1
xcode2 code2 tail2_inverted vdd vss sg13g2_inv_1
xcode3 code3 tail3_inverted vdd vss sg13g2_inv_1
xcode4 code4 tail4_inverted vdd vss sg13g2_inv_1
xdone_first done_inverted done_register vdd vss sg13g2_inv_1
xdone_drive done done_inverted vdd vss sg13g2_inv_1
xfail_first fail_inverted fail_register vdd vss sg13g2_inv_1
xfail_drive fail fail_inverted vdd vss sg13g2_inv_1
.ends klovco_logic
