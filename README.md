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

The core now runs with rfmode=1 (the kit's non-quasi-static model) on every
device of the tank's path: pair, varactors, band switches, detector followers
and buffer pair. The blocks were simulated from their schematic netlists in
`cells/`, with the tank wiring that the drawn core extracts (24 fF on each
tank node) as estimated loads. No figure comes from the extraction itself,
which signoff simulates finger by finger about five times slower
(`signoff/pending` keeps that open), and none from the model, which is not
built yet.

No whole `.ci/run` of this commit has finished. The figures below come from
the fresh-clone `.ci/run` of commit ebb7b01, which has the same circuits and
benches but an older log check and `.spiceinit` writer. That run was stopped
unfinished after about 60 minutes, with its ss_hot tuning bench failed on a
half-written `.spiceinit` (see the design failures) and the ss_cold, ff_cold
and remaining calibration runs unfinished. Where that run gave no figure, the
table names the single-bench `signoff sim` run of this session that did, on
the same circuits.

| Row | Limit | Result | Where | Run | Status |
|---|---|---|---|---|---|
| tuning_low | at most 11.8 GHz | 11.790 GHz, band 1 | tt | CI run | met, schematic |
| tuning_high | at least 12.4 GHz | 12.505 GHz, band 1 | tt | CI run | met, schematic |
| kvco_mean | 0.5 to 1.6 GHz/V | 0.84 to 0.98 GHz/V, bands 0, 1 and 7 | tt | CI run | met, schematic |
| kvco_peak | at most 2.5 GHz/V | 1.79 GHz/V | tt | CI run | met, schematic |
| typical_swing | 0.4 to 0.8 V | 0.658 V, code 21 | tt | CI run | met, schematic |
| calibrated_swing | 0.4 to 0.8 V | 0.614 to 0.712 V | tt at -20 and +20 mV, ss_hot at -20 mV | CI run | met where run |
| calibration_time | at most 400 ns | 215.3 ns | tt, ss_hot | CI run | met where run |
| comparator_offset | within 20 mV | -14.8 to +16.4 mV (mean and 3 sigma, 30 samples) | tt | signoff sim offset at tt | met, schematic |
| power | at most 17 mW | 5.20 mW | tt | CI run | met, schematic |
| buffer_swing | at least 300 mV | 205.7 mV | ss_hot | signoff sim buffer at ss_hot | missed, in pending |
| phase_noise (stretch) | at most -100 dBc/Hz | | tt | | not measured on the redesign |
| dac_carry (own row) | 0.5 to 1.5 LSB | 0.94 to 1.16 LSB (30 samples) | tt | signoff run vco_core.toml | met, extracted |
| dac_full_scale (own row) | 2.5 to 3.1 mA | 2.611 to 2.660 mA | all four corners | signoff run vco_core.toml | met, extracted |

At ss_cold and ff_cold the CI run judged bands 0, 1 and 7 at both threshold
shifts (Kvco mean 0.87 to 1.10 GHz/V, peak at most 1.96 GHz/V), then band 2
at ss_cold (11.712 to 12.501 GHz at code 18) and band 1 at ff_cold (11.729
to 12.477 GHz at code 17), which cover at those codes. Their second final
codes were still running when it was stopped. A `signoff sim` of the tuning
bench at ss_hot on this commit met every tuning row there: band 2 covers
11.752 to 12.436 GHz, Kvco mean 0.81 to 0.95 GHz/V, peak at most
1.63 GHz/V, start code 16, trip code 21, tail Vsd 257 mV. Coverage margins are thin, 10 MHz at tt.

The same CI run gives these design figures at tt, for the covering band 1.
The start code is the least code whose small-signal conductance is negative,
and the band step is small-signal at 0.6 V.

| Corner | Start code | Trip code | Final codes at -20 / +20 mV | Covering band | Largest band step | Tail Vsd in the hold |
|---|---|---|---|---|---|---|
| tt | 13 | 17 | 18 / 21 | 1 | 88 MHz | 456 mV |

The drawn core (`doc/vco_core_layout.png`, made by `make layout-plot`)
measures 6,560 um2. `signoff run signoff/vco_core.toml` found it DRC clean
on the kit's deck (antenna and density rules are not run), matched by LVS,
and met its DAC rows on the extraction. `make rules` finds no LU.b or
wide-metal spacing violation on it.

A calibration run covers 250 ns from reset, 35 ns past done, and took 17 to
25 minutes on a loaded machine. The first-cut CI took 38 minutes on 8
cores. The redesign's CI did not finish within 45 minutes, so it runs well
past the 30 minutes that the plan allows.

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

To run what CI runs (the logic build, the core's drawing, `signoff run` on
every configuration in `signoff/`, the rule measure, the logic's test bench
and the tests of the measurement code):

    make ci

`bash .ci/run` installs the packages first and then calls `make ci`.

To draw the core in Magic into `build/layout/vco_core.gds`:

    make layout

`layout/vco_core.tcl` keeps every device size in one table and stops if the
table and `cells/vco_core.spice` disagree. `signoff run signoff/vco_core.toml`
checks the drawing against the kit's rules and the schematic, extracts its
capacitance and runs the tail DAC bench on the extraction. `make rules`
measures the kit's LU.b rule and the wide-metal spacing rules on the GDS with
`klovco/rules.py` and fails on any violation. `make layout-plot` redraws
`doc/vco_core_layout.png`.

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
devices, with estimated wire loads on the nets between blocks and the drawn
core's extracted tank wiring as estimated loads.

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply |
| vctrl | analog in | 0.2 to 1.0 V | varactor control |
| band0 to band2 | digital in | | band code, higher codes tune lower |
| iref | analog in | 50 uA sunk | reference for the tail DAC and every bias |
| vdet | analog in | about 0.6 V | gate bias of the two detector followers |
| vthr | analog in | vdet + 0.15 V | gate bias of the two replica followers |
| clk | digital in | 100 MHz | calibration clock and comparator strobe |
| rst_n | digital in | | asynchronous reset, clears the tail code |
| en | digital in | | a rising edge starts a search |
| outp, outn | analog out | | buffer outputs, 50 fF load each |
| code0 to code4, done, fail | digital out | | calibration result, for test |

## Calibration

Reset clears the tail code, so the oscillator is off. A rising en starts a
search, which always runs to its end even if en falls during it. A low en
afterwards keeps the final code, done and fail, so the oscillator keeps
running in use. One search takes 22 clock cycles after the synchronised
enable, 210 ns at 100 MHz. fail rises when code 31 does not clear the
threshold or code 1 already does.

## Documents

- `doc/design_review.rst` has the review's cases and what covers each.
- `doc/failures.rst` has each design failure met, with its cause and fix.
