* NMOS bias from iref
.subckt bias vdd vss iref nbias

* mirror from the core's master
* 6 um / 0.25 um: a copy of the master diode in vco_core, so 50 uA
xmirror nbias iref vdd vdd sg13_lv_pmos w=6u l=0.25u

* nbias diode
* One nbias unit is 8 um / 0.5 um and carries 50 uA, like this diode.
* 0.5 um length keeps the units' current within a few percent of the diode's
* from 0.15 V of drain voltage upward.
xdiode nbias nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* decoupling
* 20 x 20 um, 600 fF: holds nbias against the buffer tail's 24 GHz swing
xdecouple nbias vss cap_cmim w=20u l=20u
.ends bias
