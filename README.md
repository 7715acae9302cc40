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

Every device on the tank's path runs with rfmode=1, the kit's
non-quasi-static model: pair, varactors, band switches, detector followers
and the buffer's first pair. The benches of the whole circuit simulate the
blocks' schematic netlists in `cells/`, with the tank wiring that the drawn
core extracts (24 fF on each tank node) as estimated loads. The DAC rows run
on the extracted core. No bench of the whole circuit runs the extraction,
which signoff simulates finger by finger about five times slower (item
extracted-benches in `signoff/pending`). The model bench fits the
real-number model to the same schematic at each corner and compares the two.

The figures below come from the fresh-clone `.ci/run` of commit 9b198ef,
called the CI run here. It ended SIGNOFF PASS on the whole circuit and on
the core, since every row and planted fault passed. Two parts stay open in
`signoff/pending`, which signoff does not judge: band selection inside the
calibration search is not built, and no bench of the whole circuit runs the
extracted core.

| Row | Limit | Result | Corner of the worst | Status |
|---|---|---|---|---|
| tuning_low | at most 11.8 GHz | 11.719 to 11.764 GHz | ff_cold | met, schematic |
| tuning_high | at least 12.4 GHz | 12.421 to 12.491 GHz | tt | met, schematic |
| kvco_mean | 0.5 to 1.6 GHz/V | 0.809 to 1.094 GHz/V | ss_hot | met, schematic |
| kvco_peak | at most 2.5 GHz/V | 1.419 to 1.935 GHz/V | ss_cold | met, schematic |
| typical_swing | 0.4 to 0.8 V | 0.678 V, code 20 | tt | met, schematic |
| calibrated_swing | 0.4 to 0.8 V | 0.592 to 0.721 V, 8 runs | tt at +20 mV | met, schematic |
| calibration_time | at most 400 ns | 215.3 to 224.7 ns, 8 runs | ff_cold at -20 mV | met, schematic |
| comparator_offset | within 20 mV | -14.8 to +16.4 mV, mean and 3 sigma of 30 samples | tt, the one corner run | met, schematic |
| power | at most 17 mW | 9.99 mW | tt | met, schematic |
| buffer_swing | at least 300 mV | 334.1 to 391.1 mV | ss_hot | met, schematic |
| model_agreement | at most 1 % | 0.19 to 0.36 % | ss_cold | met, model against schematic |
| phase_noise (stretch) | at most -100 dBc/Hz | -102.3 dBc/Hz, Leeson estimate from .noise | tt | met, schematic |
| logic_failures | none | 0 of 268 checks | | met, Icarus |
| logic_checks | at least 1 | 268 | | met, Icarus |
| reset_unknowns | none | 0 | | met, Icarus |
| flow_violations | none | 0 | | met, routed logic |
| setup_slack | at least 0 ns | 6.70 ns slow, 7.36 ns fast | slow | met, routed logic |
| hold_slack | at least 0 ns | 0.30 ns slow, 0.10 ns fast | fast | met, routed logic |
| latchup_ties | none | 0 | | met, drawn core |
| wide_metal_spacing | none | 0 | | met, drawn core |
| detector_swing_mismatch (own row) | sigma at most 11 mV | 1.93 to 2.29 mV, sigma of 30 samples at tt and ss_hot | tt | met, schematic |
| trip_code_mismatch (own row) | 10 to 29 | 18 to 19, 3 samples | tt | met, schematic |
| band_step (own row) | at most 230 MHz | 92.1 to 106.6 MHz at tt and ss_cold | ss_cold | met, model |
| dac_carry (own row) | 0.5 to 1.5 LSB | 0.94 to 1.16 LSB, 30 samples | tt | met, extracted |
| dac_full_scale (own row) | 2.5 to 3.1 mA | 2.611 to 2.660 mA | ss_cold | met, extracted |

The calibration bench runs each corner in its covering band, band 2 at tt,
ss_hot and ss_cold and band 1 at ff_cold. The planted faults of the whole
circuit were both caught in the CI run, a margin step added twice by the
logic bench and a doubled band bit 2 capacitor by the band_step row.

The tuning bench of the same run gives these design figures, for the
covering band of each corner. The start code is the least code whose
small-signal conductance is negative, and the band step is small-signal at
0.6 V. The final codes and the tail's least Vsd over the last 10 ns come
from the calibration bench at the -20 and +20 mV threshold shifts.

| Corner | Covering band | Start code | Trip code | Final codes | Largest band step | Least tail Vsd |
|---|---|---|---|---|---|---|
| tt | 2 | 13 | 18 | 19 / 21 | 88 MHz | 455 / 440 mV |
| ss_hot | 2 | 16 | 21 | 22 / 24 | 99 MHz | 259 / 245 mV |
| ss_cold | 2 | 13 | 17 | 18 / 20 | 99 MHz | 286 / 275 mV |
| ff_cold | 1 | 11 | 16 | 17 / 19 | 77 MHz | 649 / 635 mV |

These figures come from the schematic with estimated loads. The drawn
core's extraction runs 137 to 306 MHz higher at tt (`make survey`, run once
on the present core with the earlier single-stage buffer on both sides), so
the extracted core would cover in band 4 at tt.

The model's fits in the CI run are those committed in `model/parameters/`.
`make model-records` on them finds the calibration band covering 11.8 to
12.4 GHz at every corner. The logic bench of the CI run ends each corner's
search on the model within one code of the calibration bench's, at codes 17
to 24.

### Crossings

`make crossings` runs each block's shortest bench at three more corners,
once and outside CI, with `signoff sim` on the configurations in
`crossings/`. The slow and cold crossing is the sign-off corner ss_cold.
Every bench that ran met its rows there.

| Crossing | Corner | Comparator offset, 10 samples | Tuning | Buffer |
|---|---|---|---|---|
| fast MOS, hot, low supply | ff_hot, bcs passives, 1.08 V, 85 C | -11.4 / +16.4 mV | not run | 334.4 mV |
| slow MOS, fast passives | ss_bcs, 1.08 V, 85 C | -12.2 / +17.2 mV | band 4, 11.777 to 12.462 GHz, Kvco mean 0.87 to 0.99 GHz/V, peak 1.68 GHz/V | 308.2 mV |
| fast MOS, slow passives | ff_wcs, 1.32 V, -20 C | -12.4 / +17.4 mV | band 0, 11.703 to 12.424 GHz, Kvco mean 0.82 to 0.96 GHz/V, peak 1.88 GHz/V | 336.6 mV |

The DAC bench on the extracted core gave a full scale of 2.639 to 2.686 mA
and a major carry of 0.93 to 1.14 LSB over the three crossings, 10 samples
each. The DAC and offset crossings ran on the present core and detector.
The tuning crossings ran with the present buffer's first stage, before the
second tail dropped from 100 to 85 units, which the tank does not see. The
first buffer crossing at ff_wcs gave 291.65 mV, which led to that change.

### The drawn core

The drawn core (`doc/vco_core_layout.png`, made by `make layout-plot`)
measures 6,560 um2. In the CI run `signoff run signoff/vco_core.toml` found
it DRC clean on the kit's deck (antenna and density rules are not run),
matched by LVS, met its DAC rows on the extraction and caught both planted
faults. The rules bench found no LU.b or wide-metal spacing violation on it.

The varactor bench prints each varactor half's C and Q at 12 GHz for vctrl
from 0.2 to 1.0 V. Run once with `signoff sim` at tt, the short half
(26 um, 0.15 um) gives 29.0 to 47.2 fF with Q of 8.9 to 11.2, and the long
half (18 um, 0.18 um) 22.0 to 42.3 fF with Q of 6.2 to 10.6.

### CI time

The CI run took 62 minutes on 8 cores and 445 CPU minutes, the user and
system time of `.ci/run`, almost all of them in `signoff run` on the whole
circuit. Its rows took 54 minutes and its planted faults 7 more, most of it
the model bench on the faulty band bank at tt and ss_cold. The nine
calibration runs, each 400 ns from enable, took 19 to 30 minutes, the tuning
bench's serial searches 22 to 32 minutes a corner and the model bench 10 to
16 CPU minutes a corner. The CPU minutes alone fill 8 cores for 56 minutes.
The plan allows 30 minutes, so only fewer or shorter runs in the benches
would come near it.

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

It runs `signoff sim` on the calibration bench at tt with the nominal
threshold and prints the swing, the code, the settling time and the power.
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
| Core | `vco_core` | PMOS pair, 5-bit PMOS tail DAC with its mirror, varactor banks, 3-bit band bank with NMOS switches |
| Line | `tline` | 50 ohm lumped ladder, 12 sections, 12.1 ps, Q of 12 at 12 GHz, far end shorted |
| Peak detector | `peak_detector` | two AC-coupled NMOS followers on one hold node, and an exact replica with its gates at vthr |
| Comparator | `comparator` | PMOS-input StrongARM latch with an SR latch, clocked by clk |
| Buffer | `buffer` | two AC-coupled NMOS pairs with rppd loads and NMOS tails, the first neutralized |
| Bias | `bias` | NMOS bias for the detector and buffer sinks, mirrored from iref |
| Calibration logic | `rtl/klovco_cal.sv` | synchroniser, SAR state machine, margin code, fail flag |
| Logic drive | `cells/klovco_logic.spice` | the logic in ngspice through d_cosim with Icarus, and kit inverters to the tail switches |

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
