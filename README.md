# klovco

klovco is a self-calibrating 12 GHz voltage-controlled oscillator on IHP
SG13G2, built from sg13_lv devices, cap_cmim, rppd and rhigh. It is the local
oscillator of a short-range Doppler motion-sensor receiver. A PMOS
cross-coupled pair drives two shorted 50 ohm lines, one per drain. Inversion-mode
PMOS varactors and a 3-bit band bank tune it over 11.8 to 12.4 GHz. After
enable, a successive-approximation state machine searches the 5-bit tail
current DAC for the smallest code whose swing clears a threshold, adds one
code, and so leaves every die with a differential peak swing inside 0.4 to
0.8 V.

```
            vdd
             |
      +--[tail DAC, 5 bit]<--- iref
      |       ^ tail code
   [PMOS pair]-----------------+
   |         |                 |
 tankp     tankn        [calibration logic]<-- clk, rst_n, en
   |  [varactors]<-- vctrl     ^ cmp
   |  [band bank]<-- band[2:0] |
   |         |                 |
 [line]   [line]   [peak detector]->[StrongARM]<-[replica]<- vthr
   |         |        ^   ^ vdet
  gnd       gnd    tankp, tankn ---> [buffer] ---> outp, outn (50 fF each)
```

## Results

Every bench simulates the drawn core as Magic extracts it: capacitance only,
each finger of an rfmode=1 device as its own non-quasi-static device, as
signoff does for a drawn block. The line, peak detector, comparator, buffer
and bias are schematics with estimated wire loads, and the logic runs in
Icarus through d_cosim. Every device on the tank's path carries rfmode=1:
pair, varactors, band switches and their pull-ups, detector followers and the
buffer's first pair. Every frequency is corrected for the phase error of
trapezoidal integration (see the simulation cost below).

The figures below come from the fresh-clone `.ci/run` of commit 671a915,
called the CI run here, on the redesigned core (three varactor lengths, a
rebalanced band bank, and a tail DAC of wide units on a servoed gate line).
It passed in 108 minutes. `signoff run` ended SIGNOFF PASS on both
configurations, with all 25 rows of `signoff/klovco.toml` and the 4 of
`signoff/vco_core.toml` met and all four planted faults caught, and pytest
passed its 175 cases. The fresh-clone `.ci/run` of 9b58f14, whose circuits
and bench settings are those of 671a915, passed too and gave every row of
both configurations the same figure. Band selection inside the calibration
search is not built and stays open in `signoff/pending`.

| Row | Limit | Result | Corner of the worst | Status |
|---|---|---|---|---|
| tuning_low | at most 11.8 GHz | 11.636 to 11.703 GHz | ss_hot | met |
| tuning_high | at least 12.4 GHz | 12.533 to 12.622 GHz | ss_hot | met |
| kvco_mean | 0.5 to 1.6 GHz/V | 1.058 to 1.384 GHz/V | ss_cold | met |
| kvco_peak | at most 2.5 GHz/V | 1.646 to 2.182 GHz/V | ss_cold | met |
| typical_swing | 0.4 to 0.8 V | 0.652 V, code 17 | tt | met |
| calibrated_swing | 0.4 to 0.8 V | 0.567 to 0.713 V | ss_cold at -20 mV | met |
| calibration_time | at most 400 ns | 225.28 to 225.32 ns | ss_hot | met |
| typical_swing_after_done (own row) | 0.4 to 0.8 V | 0.649 V | tt | met |
| swing_after_done (own row) | 0.4 to 0.8 V | 0.566 to 0.711 V | ss_cold at -20 mV | met |
| comparator_offset | within 20 mV | -11.8 to +15.2 mV, mean and 3 sigma of 30 samples | tt, the one corner run | met |
| power | at most 17 mW | 11.04 mW | tt | met |
| buffer_swing | at least 300 mV | 363.3 to 417.2 mV | ss_hot | met |
| model_agreement | at most 1 % | 0.333 to 0.627 % | ss_cold | met, model against the extraction |
| phase_noise (stretch) | at most -100 dBc/Hz | -103.05 dBc/Hz, Leeson estimate from .noise | tt | met |
| logic_failures | none | 0 of 317 checks | | met, Icarus |
| logic_checks | at least 1 | 317 | | met, Icarus |
| reset_unknowns | none | 0 | | met, Icarus |
| flow_violations | none | 0 | | met, routed logic |
| setup_slack | at least 0 ns | 6.42 ns slow, 7.24 ns fast | slow | met, routed logic |
| hold_slack | at least 0 ns | 0.37 ns slow, 0.12 ns fast | fast | met, routed logic |
| latchup_ties | none | 0 | | met, drawn core |
| wide_metal_spacing | none | 0 | | met, drawn core |
| parameter_drift (own row) | at most 0.1 % | 0 % at every corner | | met, model against the committed files |
| detector_swing_mismatch (own row) | sigma at most 11 mV | 1.93 to 2.29 mV, sigma of 30 samples at tt and ss_hot | | met |
| trip_code_mismatch (own row) | 10 to 29 | 16 to 17, 3 samples | tt | met |
| band_step (own row) | at most 230 MHz | 78.1 to 97.3 MHz | ss_cold | met, model |
| dac_carry (own row) | 0.5 to 1.5 LSB | 0.77 to 1.15 LSB, 30 samples | tt | met |
| dac_full_scale (own row) | 2.5 to 3.1 mA | 2.617 to 3.075 mA | ff_cold | met |
| dac_step_settle (own row) | at most 5 ns | 2.96 to 4.11 ns, 15 to 16 and back | ss_cold | met |
| dac_servo_peaking (own row) | at most 2.3 dB | 0 to 0.53 dB | ff_cold | met |

Every transistor figure is on the extracted core. The core's two planted
faults, a DAC unit strapped to the wrong bit and a mirror master too wide,
failed LVS and dac_full_scale. The margin step added twice gave 38
logic_failures, and band bit 2's capacitors doubled gave band_step 459.0 MHz
at tt and 411.5 MHz at ss_cold, with parameter_drift of 58 and 60 %.

### Bands on the extraction

Calibration runs in the band that `model/bands.txt` gives for the corner.
The tuning bench judges band 0, band 7, that band and its small-signal
survey's guess at the final codes of both threshold shifts, and prints the
band that covers with the most margin. In the CI run that band is the
table's at every corner. The start code is the least code whose
small-signal conductance is negative, the band step is small-signal at
0.6 V, and the start-up time is how long a run from rest at the trip code
takes to stay within 5 % of its final swing.

| Corner | Covering band | Its range | Width | Low, high margin | Largest band step | Start code | Trip code | Start-up at the trip code |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 11.636 to 12.535 GHz | 899 MHz | 164, 135 MHz | 78 MHz | 11 | 15 | 10.3 ns |
| ss_hot | 3 | 11.703 to 12.533 GHz | 830 MHz | 97, 133 MHz | 88 MHz | 15 | 19 | 14.4 ns |
| ss_cold | 3 | 11.668 to 12.622 GHz | 954 MHz | 132, 222 MHz | 89 MHz | 12 | 15 | 14.4 ns |
| ff_cold | 2 | 11.637 to 12.561 GHz | 924 MHz | 163, 161 MHz | 67 MHz | 9 | 13 | 6.9 ns |

The plan's budgets ask for at least 850 MHz of range, which ss_hot misses,
and for a mean tuning gain of 1.0 to 1.35 GHz/V with a peak of at most
2.3 GHz/V in every band. Band 0 at ss_cold tunes at a mean of 1.384 GHz/V,
over the window, and its peak of 2.182 GHz/V is the largest.
`doc/failures.rst` keeps the attempts. Each band's frequency at 0.6 V, at
code 31 and at its final codes, is printed for band search, and
`doc/design_review.rst` writes its error budget from these runs.

The calibration bench gives the final codes, the calibrated swing and the
DAC units' least Vsd less Vdsat (tail_headroom_v) at the -20 and +20 mV
shifts. The plan asks for 50 mV of headroom at the slow corners, which
every corner now has.

| Corner | Final codes | Calibrated swing | Least swing after done | Tail headroom |
|---|---|---|---|---|
| tt | 16 / 18 | 0.596 / 0.702 V | 0.594 / 0.700 V | 305 / 291 mV |
| ss_hot | 20 / 22 | 0.614 / 0.713 V | 0.612 / 0.711 V | 73 / 60 mV |
| ss_cold | 16 / 18 | 0.567 / 0.676 V | 0.566 / 0.674 V | 147 / 138 mV |
| ff_cold | 14 / 16 | 0.607 / 0.712 V | 0.604 / 0.710 V | 519 / 505 mV |

At the nominal threshold the tt run ends at code 17 with 0.652 V.

With the final code held, the swing follows vctrl. The table gives the
swing at each corner's final codes in its covering band, from 30 ns holds at
a fixed vctrl. They are the tuning decks of the CI run of 21e2574 with the
tail code and vctrl changed, run with ngspice outside the project's benches,
and no row judges them. Of these settings the swing is least at 0.6 V, and
at the higher final code it passes 0.8 V at 0.2 V at every corner.

| Corner | Band | Final code | Swing in V at vctrl 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|---|---|
| tt | 3 | 16 | 0.763 | 0.660 | 0.596 | 0.635 | 0.676 |
| tt | 3 | 18 | 0.841 | 0.755 | 0.701 | 0.724 | 0.764 |
| ss_hot | 3 | 20 | 0.812 | 0.701 | 0.614 | 0.653 | 0.706 |
| ss_hot | 3 | 22 | 0.877 | 0.782 | 0.713 | 0.732 | 0.780 |
| ss_cold | 3 | 16 | 0.772 | 0.662 | 0.568 | 0.588 | 0.638 |
| ss_cold | 3 | 18 | 0.845 | 0.751 | 0.676 | 0.681 | 0.726 |
| ff_cold | 2 | 14 | 0.737 | 0.647 | 0.607 | 0.646 | 0.679 |
| ff_cold | 2 | 16 | 0.822 | 0.748 | 0.714 | 0.738 | 0.771 |

`make survey` compares the extraction's small-signal resonance with the
schematic's, band by band, at any corner of both configurations.

### Crossings

`make crossings` runs each block's shortest bench at three more corners,
once and outside CI, with `signoff sim` on the configurations in
`crossings/`. The slow and cold crossing is the sign-off corner ss_cold.
The tuning runs below were made on the redesigned core's extraction at
commit 421d07a, in the band that `model/bands.txt` gave the crossing.

| Crossing | Corner | Covering band | Its range | Width | Low, high margin | Kvco mean, peak | Trip code |
|---|---|---|---|---|---|---|---|
| fast MOS, hot, low supply | ff_hot, bcs passives, 1.08 V, 85 C | 2 | 11.678 to 12.484 GHz | 806 MHz | 122, 84 MHz | 0.964 to 1.106, up to 2.002 GHz/V | 17 |
| slow MOS, fast passives | ss_bcs, 1.08 V, 85 C | 5 | 11.685 to 12.526 GHz | 841 MHz | 115, 126 MHz | 1.117 to 1.242, up to 1.998 GHz/V | 21 |
| fast MOS, slow passives | ff_wcs, 1.32 V, -20 C | 1 | 11.641 to 12.571 GHz | 930 MHz | 159, 171 MHz | 1.120 to 1.276, up to 2.233 GHz/V | 13 |

Every crossing covers with at least 84 MHz and with a band beyond its
covering band on each side. The ranges at ff_hot and ss_bcs fall short of
the plan's 850 MHz, and band 7 at ff_hot tunes at a mean of 0.964 GHz/V,
under the plan's 1.0 GHz/V. The tuning crossings have not been run again
since the DAC was redrawn, which changed the current per code but not the
tank.

The DAC crossings ran on the redrawn DAC (`signoff sim
crossings/vco_core.toml dac dac_step` on commit 671a915, tail_v from the
tuning crossings above, 10 mismatch samples a crossing). Full scale is
2.889 mA at ff_hot, 2.617 at ss_bcs and 3.075 at ff_wcs, the carry step
0.87 to 1.17 LSB, the step settles within 3.13 to 3.98 ns and the servo
peaks at most 0.53 dB. The comparator offset and buffer crossings ran on
the redrawn DAC too (`signoff sim crossings/klovco.toml offset buffer`
on commit 8b18dcb, 10 mismatch samples a crossing). The offset's mean and
3 sigma lie within -14.7 to +16.8 mV. The buffer gives 334.2 mV at ff_hot,
363.6 mV at ss_bcs and 319.1 mV at ff_wcs. Its mismatch samples, which
no row judges, span 299.0 to 336.5 mV at ff_hot, 345.0 to 371.4 mV at
ss_bcs and 283.4 to 351.9 mV at ff_wcs, so 3 of the 30 fall under 300 mV.
At the fast crossings the bench's own trim leaves the tank at 0.39 to
0.47 V across the samples, near the window's floor.

### The drawn core

The drawn core (`doc/vco_core_layout.png`, made by `make layout-plot`)
measures 11,329 um2. In the CI run `signoff run signoff/vco_core.toml`
found it DRC clean on the kit's deck (antenna and density rules are not
run), matched by LVS, met its DAC rows on the extraction and caught both
planted faults. The DAC benches hold the tail where the oscillating core
holds it at each corner (tail_v in the configuration).

The tail DAC's units are 24 um / 0.2 um, each in two 12 um fingers, at a
current density low enough to keep 50 mV of headroom at ss_hot. Their
gates switch between vdd and a gate line driven by a 900 uA diode master,
which a servo holds to the 50 uA mirror master's current density, so a
code step no longer kicks the mirror. Each bit's pull-up turns off through
a slow inverter, so an outgoing bit keeps its current until the incoming
bit's gates are on the line.

| DAC row | Limit | Result on the extraction |
|---|---|---|
| dac_full_scale | 2.5 to 3.1 mA | 2.880 mA at tt, 2.617 at ss_hot, 2.656 at ss_cold, 3.075 at ff_cold |
| dac_carry | 0.5 to 1.5 LSB | 0.77 to 1.15 LSB over 30 samples at tt |
| dac_step_settle | at most 5 ns | 3.11 at tt, 3.98 at ss_hot, 4.11 at ss_cold, 3.36 ns at ff_cold |
| dac_servo_peaking | at most 2.3 dB | 0.15 at tt, 0 at ss_hot and ss_cold, 0.53 dB at ff_cold |

Full scale at ff_cold sits 25 uA under the row's 3.1 mA.

Dropping rfmode=1 from the six band-switch pull-ups, which the extraction
gives it because they share the switches' gate nets, saved 4 % of a 14 ns
run's CPU time at tt on the first core and moved its frequency by 8 MHz and
its swing by 1.2 %, so they keep it.

The varactor bench prints each varactor's C and Q at 12 GHz for vctrl from
0.2 to 1.0 V. Run with `signoff sim` at tt, the 0.25 um varactor, which
carries most of the swing, gives a Q of 3.0 to 6.2 as one device and 4.2 to
22.5 finger by finger, as the extraction draws it.

### Simulation cost

Every figure above comes from the drawn core's extraction, whose 84 rfmode=1
fingers signoff simulates one by one. The benches are sized for that cost
from the measurements below, each at tt on the extraction, one ngspice run
on one thread.

Trapezoidal integration turns a resonance by 2 atan(omega h / 2) a step
instead of omega h, so a transient reads the tank's frequency low by about
(omega h)^2 / 12. `klovco/measure.py` divides each measured frequency by
that phase ratio over the run's own steps. A 14 ns steady run of the core
(band 4, code 16, vctrl 0.6 V) gives, corrected, the same frequency within
0.7 MHz at every setting tried, and the same swing within 0.1 %. So every
bench that measures frequency uses the cheapest setting that its own check
run accepted.

| Setting (maximum step, reltol) | Mean step | CPU s, 14 ns | Frequency as read | Corrected |
|---|---|---|---|---|
| 0.5 ps, 1e-4 | 0.50 ps | 334 | 11.9699 GHz | 11.9713 GHz |
| 2 ps, 1e-4 (the benches before) | 1.16 ps | 237 | 11.9641 GHz | 11.9712 GHz |
| 2 ps, 3e-4 | 1.63 ps | 210 | 11.9570 GHz | 11.9712 GHz |
| 4 ps, 1e-3 (the benches now) | 3.40 ps | 67 | 11.9102 GHz | 11.9722 GHz |

Each bench's check against the tighter setting:

| Bench | Check run | Result |
|---|---|---|
| calibration | tt nominal and ss_cold +20 mV to 310 ns at 4 ps and 1e-3, against the same runs at 2 ps and 3e-4 | swing within 0.18 %, same code and settling time |
| tuning | band 4 at tt against 2 ps, 1e-4, a 10 ns hold and a 40 ns ramp | band ends within 1 MHz, Kvco within 1.2 % |
| model | the check ramps and the code-14 swing run at tt against 2 ps, 1e-4 | frequency within 1.6 MHz, swing within 0.4 % |
| buffer | ss_hot against a 2 ps run | output swing within 0.15 % |
| trip | one sample's trials at tt against 2 ps, 1e-4 | detector margin within 0.5 mV |

The calibration run's length follows the design. With the servoed DAC no
code step stops the oscillator, so the run ends 30 ns after done, 255 ns
after enable. Cut at that time, the 290 ns runs of the CI run of 167ae98 at tt, tt at
-20 mV and ss_hot at -20 mV give the same swing within 0.01 % and the same
least swing after done, code and settling time. The CI run of 671a915 is
the first to run the whole bench with the cut. A 5 ps maximum step saved
no CPU time in a calibration run, since the tolerance sets the steps.

### CI time

The landing check of commit 5cbf952, the redesigned core with the first
drawn tail DAC, passed in 101 minutes (6061 s) on 8 cores. The CI run of
671a915 passed in 108 minutes (6484 s), of which `signoff run
signoff/klovco.toml` took 97 minutes for its rows and 9 for its faults.
Two to three diagnostic simulations shared the machine for about its last
half hour. The CI run of 9b58f14 passed in 53 minutes (3154 s), of which
the rows took 47 minutes and the faults 4, with nothing else on the
machine. Each bench took about half the CPU time that it took in the run of
671a915, on the same netlists and settings, so the difference lies in the
machine or its tools, which were not compared. The benches printed these
CPU minutes:

| Bench | CI run of 167ae98, first drawn DAC | CI run of 671a915, redrawn DAC | CI run of 9b58f14, same circuit |
|---|---|---|---|
| calibration, 9 runs | 29.7 to 47.7 a run in the 8 that finished, to 290 ns after enable | 318, 25.2 to 44.7 a run to 265 ns, and 62.9 at tt +20 mV | 148, 12.7 to 19.7 a run, and 28.5 at tt +20 mV |
| tuning, 4 corners | 211, 46.7 to 57.3 a corner | 217, 46.3 to 58.8 a corner | 103, 22.1 to 27.1 a corner |
| model, 4 corners | 85, 17.5 to 23.9 a corner | 84, 18.4 to 23.1 a corner | 41, 9.2 to 11.7 a corner |
| buffer, 2 corners | 24 | 25 | 11 |
| noise | 20 | 10 | 5 |

The calibration run at tt with the +20 mV shift costs twice the others. Its
waveform holds 6428 time points at 15.000 ns, the first clock edge after
enable, against 20 in the run at the nominal threshold, and
`doc/failures.rst` keeps what is known of it. On the machine of the run of
671a915 the plan's budget of 500 CPU minutes with no simulation over 30 CPU
minutes is missed, and CI runs longer than the 100 minutes that its cost
allows. In the run of 9b58f14 the benches that print their CPU time took
337 CPU minutes, three trip samples and the band-bit fault's model runs
included, and no simulation took over 30. The detector and offset decks,
which signoff runs itself, print none.

In the CI run signoff started the runs in the order of the rows, and the
three trip samples, whose row came last, started after every other run and
ran alone for the last 9 minutes of the rows. The detector and trip rows
now come first among the project's own rows. In the CI run of 9b58f14 the
trip samples still ended last, 3 to 4 minutes after the last calibration
run.

The items that stay open are listed in `signoff/pending`, which CI prints.

## Running it

You need the tools that the machine image carries (ngspice 45, Icarus
Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`) and the project's sign-off
command `signoff`. Only a `signoff run` whose last line says `SIGNOFF PASS`
signs the IP off. `SIGNOFF OPEN` means that every failing item is on the open
list in `signoff/pending`.

To run the whole circuit at the typical corner, from enable through
calibration:

    make typical

It builds the logic image and draws the core, then runs `signoff sim` on
the calibration bench at tt with the nominal threshold, and prints the
swing, the code, the settling time and the power.
The bench takes each corner's band from `model/bands.txt`, by the corner's
name, as the model, noise, trip and logic benches do.

To run what CI runs (the logic build, the core's drawing, `signoff run` on
every configuration in `signoff/` and the tests of the measurement and model
code):

    make ci

`bash .ci/run` installs the packages first and then calls `make ci`.

To draw the core in Magic into `build/layout/vco_core.gds`:

    make layout

`layout/vco_core.tcl` keeps every device size in one table and stops if the
table and `cells/vco_core.spice` disagree. `signoff run signoff/vco_core.toml`
checks the drawing against the kit's rules and the schematic, extracts its
capacitance and runs the tail DAC bench on the extraction. `make rules`
prints what `klovco/rules.py` measures on the GDS for the kit's LU.b rule and
the wide-metal spacing rules, which `signoff run` judges as the rules bench.
`make layout-plot` redraws `doc/vco_core_layout.png`.

To run one bench at one corner:

    signoff sim signoff/klovco.toml tuning --corner tt

Every bench simulates Magic's extraction of the drawn core, with the other
blocks as schematics. The tuning and model benches run two simulations at a
time (`TUNING_WORKERS` and `MODEL_WORKERS` set how many). The varactor bench
prints each varactor half's C and Q at 12 GHz against vctrl and judges no
row.

To take the calibration logic through the kit's stock OpenROAD flow and time
the routed layout:

    make flow

`flow/run.sh` runs the flow on two cores into `build/flow`, then times the
final layout at the slow and then the fast corner with a 5 % derate, one
corner at a time. Its last lines give the routing violations and each
corner's worst setup and hold slack, which `signoff run` judges as the flow
bench.

To run the calibration logic in Icarus against the core's real-number model,
once for each corner's parameters in `model/parameters/`, with its reset test:

    make logic-bench

It also runs the logic against an abstract comparator at every trip code,
and prints the failures and checks of the self-checking benches and the
outputs left unknown after reset, which `signoff run` judges as the logic
bench.

The real-number model of the core, `model/klovco_model.sv`, reads one
corner's parameters from `model/parameters/`. These targets remake them and
use them:

    make model-parameters   # the model bench at four corners, then the files
    make model-records      # every band, code and vctrl on the model
    make datasheet-plots    # the datasheet's plots, with a calibration run at tt

`make model-parameters` runs the model bench at the four corners one after
another, two simulations at a time, in about 30 minutes. The model bench's
row parameter_drift fails while a committed file lies away from the fresh
fit, so rerun this target after any change to a cell.

Two targets run outside CI. `make survey` extracts the drawn core and
compares its small-signal resonance with the schematic's in every band at tt,
so the spread between the two views stays on record.
`make crossings` runs each block's shortest bench at the crossings that
`crossings/` adds to the sign-off corners.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The top level,
`cells/klovco.spice`, only wires the blocks and the logic together, and the
benches include it.

| Block | Cell | Contents |
|---|---|---|
| Core | `vco_core` | PMOS pair, 5-bit PMOS tail DAC on a servoed gate line, varactors of three lengths, 3-bit band bank with NMOS switches |
| Line | `tline` | 50 ohm lumped ladder, 12 sections, 12.1 ps, Q of 12 at 12 GHz, far end shorted |
| Peak detector | `peak_detector` | two AC-coupled NMOS followers on one hold node, and an exact replica with its gates at vthr |
| Comparator | `comparator` | PMOS-input StrongARM latch with an SR latch, clocked by clk |
| Buffer | `buffer` | two AC-coupled NMOS pairs with rppd loads and NMOS tails, the first neutralized |
| Bias | `bias` | NMOS bias for the detector and buffer sinks, mirrored from iref |
| Calibration logic | `rtl/klovco_cal.sv` | synchroniser, SAR state machine, margin code, fail flag |
| Logic drive | `cells/klovco_logic.spice` | the logic in ngspice through d_cosim with Icarus, and kit inverters to the tail switches |

The logic drive names its Icarus image `$ROOT/build/klovco_cal.vvp`, which
ngspice takes as written. Replace `$ROOT` in `cells/klovco_logic.spice` with
the path of your checkout after `make logic` builds the image. ngspice also
lowers the case of that path, so where your path has capitals, link the
image from a path in lower case, as the benches do in their run folders.

The line is the one ideal element of the IP. It stands for a coplanar line
outside the drawn core, and its ladder's cut-off lies above 300 GHz, so it
follows a real line well past the third harmonic. Everything else is kit
devices. The drawn core is simulated as Magic extracts it, and the other
blocks as schematics with estimated wire loads on the nets between them.

## Documents

- `doc/datasheet.rst` is the user's guide: operating conditions, pins,
  calibration's sequence and timing, each row's minimum, typical and maximum,
  the model, the logic and the plots.
- `doc/design_review.rst` has the review's cases and what covers each.
- `doc/failures.rst` has each design failure met, with its cause and fix.
