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

Every figure below comes from the `signoff run signoff/klovco.toml` of one
whole `.ci/run` in a fresh clone, on the schematics, benches and logic of
this commit. Each block was simulated from its schematic netlist in `cells/`,
with estimated wire loads. No block is drawn into this commit, so no figure
comes from an extracted layout, and no figure comes from the model, which is
not built yet. The calibration rows ran with the logic in d_cosim at each
corner and threshold shift.

Every device of these netlists runs the kit's quasi-static default
(rfmode=0), which leaves the varactors without channel loss. The met rows are
therefore optimistic. A redesign for the kit's non-quasi-static model is
described in `doc/design_review.rst` (case A1) and has not replaced the first
cut, so `signoff/pending` keeps the item open.

| Row | Limit | Worst result | Where | Status |
|---|---|---|---|---|
| tuning_low | at most 11.8 GHz | 11.689 GHz | tt | met, schematic |
| tuning_high | at least 12.4 GHz | 12.502 GHz | ss_hot | met, schematic |
| kvco_mean | 0.5 to 1.6 GHz/V | 1.03 to 1.32 GHz/V | every band and corner | met, schematic |
| kvco_peak | at most 2.5 GHz/V | 1.93 GHz/V | ss_cold | met, schematic |
| typical_swing | 0.4 to 0.8 V | 0.611 V | tt | met, schematic |
| calibrated_swing | 0.4 to 0.8 V | 0.503 to 0.662 V | ss_cold at -20 mV, ss_hot at +20 mV | met, schematic |
| calibration_time | at most 400 ns | 220.5 ns, to the later of done and the swing's entry | ss_cold at -20 mV | met, schematic |
| comparator_offset | within 20 mV | -9.0 to +10.3 mV (mean and 3 sigma, 30 samples) | tt | met, schematic |
| power | at most 17 mW | 6.51 mW | tt | met, schematic |
| buffer_swing | at least 300 mV | 344.9 mV | ss_cold | met, schematic |
| phase_noise (stretch) | at most -100 dBc/Hz | -103.7 dBc/Hz, Leeson estimate | tt | met, schematic |
| dac_carry (own row) | 0.5 to 1.5 LSB | 0.75 to 1.26 LSB (30 samples) | tt | met, schematic |
| dac_full_scale (own row) | 1.6 to 2.1 mA | 1.733 to 1.761 mA | ss_cold to ff_cold | met, schematic |
| model_agreement | at most 1 % | | | open, no model yet |
| logic_failures, logic_checks, reset_unknowns | | | | open, no logic bench yet |
| flow_violations, setup_slack, hold_slack | | | | open, no flow script yet |

The same run gives these design figures. The tuning bench trims the tail
twice with the real detector and replica, with the threshold moved by -20 mV
and by +20 mV, and its final codes equal the codes that the whole circuit's
calibration reached at every corner.

| Corner | Start code | Trip code | Final codes at -20 / +20 mV | Covering band | Largest band step | Tail margin over Vdsat |
|---|---|---|---|---|---|---|
| tt | 13 | 19 | 18 / 21 | 2 | 115 MHz | 267 mV |
| ss_cold | 12 | 18 | 17 / 20 | 3 | 136 MHz | 110 mV |
| ss_hot | 15 | 21 | 20 / 23 | 3 | 132 MHz | 61 mV |
| ff_cold | 11 | 17 | 17 / 19 | 2 | 99 MHz | 471 mV |

The noise bench reports a phase-slope Q of 8.5, a differential tank
resistance of 787 ohm and a noise factor of 2.24 at the calibrated code. Its
figure is a Leeson estimate from .noise with thermal noise only. ngspice has
no periodic noise analysis, so flicker upconversion and tail noise near twice
the carrier are left out.

A calibration run covers 300 ns from reset, 70 ns past done. A whole
`.ci/run` in a fresh clone took 38 minutes on 8 cores (279 CPU minutes) with
a form of the tuning bench that ran its ngspice runs four at a time, which
oversubscribed the cores. The tuning bench runs them one at a time again.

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

To run what CI runs (the logic build, `signoff run` on every configuration in
`signoff/`, the logic's test bench and the tests of the measurement code):

    make ci

`bash .ci/run` installs the packages first and then calls `make ci`.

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
| Buffer | `buffer` | AC-coupled NMOS pair, rppd loads, NMOS tail |
| Bias | `bias` | NMOS bias for the detector and buffer sinks, mirrored from iref |
| Calibration logic | `rtl/klovco_cal.sv` | synchroniser, SAR state machine, margin code, fail flag |
| Logic drive | `cells/klovco_logic.spice` | the logic in ngspice through d_cosim with Icarus, and kit inverters to the tail switches |

The line is the one ideal element of the IP. It stands for a coplanar line
outside the drawn core, and its ladder's cut-off lies above 300 GHz, so it
follows a real line well past the third harmonic. Everything else is kit
devices, with estimated wire loads on the nets between blocks.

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
