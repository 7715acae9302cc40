* Lumped 50 ohm shorted line, the one ideal element of the IP
* It stands for the coplanar line outside the drawn core: 12 sections, delay 12.1 ps,
* constant series resistance for Q = 12 at 12 GHz, far end shorted to vss.
* Section values: L = 50 ohm * 12.1 ps / 12, C = 12.1 ps / 50 ohm / 12, R = 2 pi 12 GHz L / 12.
* The open end carries half a section's capacitance, and the far end's half is shorted out.

.subckt tline line vss
c0 line vss 10.083f
r1 line a1 0.3168
l1 a1 n1 50.417p
c1 n1 vss 20.167f
r2 n1 a2 0.3168
l2 a2 n2 50.417p
c2 n2 vss 20.167f
r3 n2 a3 0.3168
l3 a3 n3 50.417p
c3 n3 vss 20.167f
r4 n3 a4 0.3168
l4 a4 n4 50.417p
c4 n4 vss 20.167f
r5 n4 a5 0.3168
l5 a5 n5 50.417p
c5 n5 vss 20.167f
r6 n5 a6 0.3168
l6 a6 n6 50.417p
c6 n6 vss 20.167f
r7 n6 a7 0.3168
l7 a7 n7 50.417p
c7 n7 vss 20.167f
r8 n7 a8 0.3168
l8 a8 n8 50.417p
c8 n8 vss 20.167f
r9 n8 a9 0.3168
l9 a9 n9 50.417p
c9 n9 vss 20.167f
r10 n9 a10 0.3168
l10 a10 n10 50.417p
c10 n10 vss 20.167f
r11 n10 a11 0.3168
l11 a11 n11 50.417p
c11 n11 vss 20.167f
r12 n11 a12 0.3168
l12 a12 vss 50.417p
.ends tline
