* PMOS-input StrongARM comparator
.subckt comparator vdd vss inp inn clk out

* clock inversion
* The latch compares while clk is high, so out settles early in the cycle and
* holds through the next rising edge, where the logic samples it.
xclock clkb clk vdd vss sg13g2_inv_1

* tail switch, on while clk is high
* 1 um / 0.5 um limits the tail to about 35 uA, so the input pair runs near
* weak inversion and its gain swamps the latch's mismatch; decides within
* 3.5 ns at ss_hot
xtail tail clkb vdd vdd sg13_lv_pmos w=1u l=0.5u

* input pair
* 16 um / 0.5 um: 8 um2 each for 0.8 mV of threshold mismatch
xinputp integp inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=8
xinputn integn inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=8

* latch
* 8 um / 0.25 um: 2 um2 each, about 1 mV of offset behind the input pair's gain
* inp above inn leaves integp slower, so latchn rises and sets out
xlatchpp latchp latchn integp vdd sg13_lv_pmos w=8u l=0.25u ng=4
xlatchpn latchn latchp integn vdd sg13_lv_pmos w=8u l=0.25u ng=4
xlatchnp latchp latchn vss vss sg13_lv_nmos w=8u l=0.25u ng=4
xlatchnn latchn latchp vss vss sg13_lv_nmos w=8u l=0.25u ng=4

* reset to vss while clk is low
xresetip integp clkb vss vss sg13_lv_nmos w=1u l=0.13u
xresetin integn clkb vss vss sg13_lv_nmos w=1u l=0.13u
xresetlp latchp clkb vss vss sg13_lv_nmos w=1u l=0.13u
xresetln latchn clkb vss vss sg13_lv_nmos w=1u l=0.13u

* latch node buffers
* Equal loads on both latch nodes, whatever state the SR latch holds
xbufferp latchpb latchp vdd vss sg13g2_inv_1
xbuffern latchnb latchn vdd vss sg13g2_inv_1

* SR latch, holds while both buffers sit high in reset
xnandout out latchnb outb vdd vss sg13g2_nand2_1
xnandoutb outb latchpb out vdd vss sg13g2_nand2_1
.ends comparator
