Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below is a failing case that the review showed, with its fix and
the bench or run that covers it. A second reading of the plan added the cases
S1 and S2, a review of the first cut added A1 to A6, a review of the drawn
core and the model added B1 to B9, and a check of the datasheet against the
circuit added B10. Serious findings come first within each review. No limit
was eased for any of them. The band selection error budget at the end is
written from runs of the redesigned core.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A band bank of 95 fF in 3 bits steps 254 to 320 MHz, so at the slow
       corner's +10 % cap_cmim a die can have no band that covers 11.8 to
       12.4 GHz.
     - serious
     - Band LSB of 8 fF per side (56 fF in all) and 42 fF of varactor swing
       per side, so a band step stays under 230 MHz.
     - tuning bench at every corner, rows tuning_low and tuning_high, design
       figure band_step_mhz
   * - R2
     - Band 0 of the old bank reaches a mean Kvco of 1.57 to 1.74 GHz/V and a
       peak up to 3.5 GHz/V at ff_cold.
     - serious
     - Smaller bank, and each varactor bank split into halves with offset
       C-V transitions. The tuning bench runs at the code that calibration
       picks.
     - rows kvco_mean and kvco_peak, every band and corner
   * - R3
     - With the oscillator starting at 0.6 of the trip code and a trip code
       of 7, the margin code lands the swing at 0.83 to 0.88 V.
     - serious
     - DAC LSB of 60 uA so the trip code is 10 or more, and the window judged
       on the whole circuit's calibrated swing. The redesign starts at code
       11 against a trip code of 15 at tt, not at 0.4 of it, and the window
       holds there (tuning and calibration benches in the CI run that the
       README names).
     - row calibrated_swing at every corner, design figures trip_code and
       start_code of the tuning bench
   * - R4
     - One replica follower on the sink of two runs at twice their current
       density, so the trip falls to 0.36 V of swing at the -20 mV shift.
     - serious
     - The replica copies the detector exactly, with two followers, the same
       sink and the same hold capacitor, gates at vthr.
     - row comparator_offset
   * - R5
     - Holding the tail node's DC headroom at ss_cold needs a pair of 60 to
       115 um, which loads each tank node with 140 to 280 fF.
     - serious
     - The pair is sized from the load budget (18 um), and the calibration
       bench prints the tail's least Vsd with the swing on.
     - calibration bench at ss_cold (design figure tail_vsd_mv), row
       tuning_high
   * - R6
     - A 20 mV shift on vthr reaches the comparator as 15 to 17 mV through
       the follower's gain.
     - minor
     - The offset row is referred to vthr and measured on detector, replica
       and comparator together.
     - row comparator_offset
   * - R7
     - A symmetric deck may never start, or start late and lose the 0.2 V end
       of the control ramp.
     - minor
     - A kick in every oscillating bench, seeded in the command benches
       and fixed in the calibration deck, and vctrl held 10 ns at
       0.2 V before the ramp. No bench uses trnoise. The calibration bench
       repeats its kick every 5 ns, as the tank's noise would be there at
       every trial, since a single kick left a trial above the start code
       that followed one below it to grow from rest (see the design
       failures).
     - tuning and calibration benches
   * - R8
     - The margin code wrapped from 31 to 0, and a comparator stuck at pass
       ended at code 2 with done and no fail.
     - minor
     - The margin code saturates at 31, and fail rises when code 31 does not
       clear or code 1 already clears.
     - logic test bench (stuck high, stuck low, trip at 31)
   * - R9
     - CI time closes only at 1 ms a time step.
     - minor
     - Each bench has a time limit and each kick lasts 20 ps. Every bench
       now runs the drawn core's extraction at a 4 ps maximum step and
       reltol 1e-3, with its frequencies corrected for trapezoidal
       integration, which a run of each bench showed accurate enough. The
       fresh-clone CI run that the README names took 108 minutes on 8
       cores, past the plan's 75 minutes and 500 CPU minutes. The
       calibration and tuning benches hold it there, and one calibration
       run costs twice the others for a cause not yet found. The CI run of
       9b58f14, on the same netlists, took 53 minutes, with each bench at
       about half its CPU time.
     - the timings in the README
   * - R10
     - The plan stated a tank Q of 8 against Rp omega C0 of 6.
     - minor
     - No change. The phase-slope Q counts the energy stored in the line and
       is the one meant.
     - noise bench, which prints the Q it uses
   * - R11
     - The detector's output sits at 0.15 to 0.45 V over corners, below what
       an NMOS-input StrongARM accepts.
     - minor
     - PMOS input pair.
     - rows calibrated_swing and comparator_offset at every corner
   * - S1
     - Tuning gain and coverage were judged only at the nominal swing. A die
       whose comparator offset moves its calibrated swing to 0.48 V sees a
       sharper varactor curve, and at ff_cold band 0's peak gain can pass
       2.5 GHz/V while every row passes.
     - serious
     - The tuning bench trims the tail for the threshold moved by -20 mV and
       by +20 mV and reports the worse coverage and gain of the two.
     - rows tuning_low, tuning_high, kvco_mean and kvco_peak
   * - S2
     - The plan left open what a falling en does. One reading returns the
       tail code to 0 and stops the local oscillator in use, another leaves
       a trial code with the swing outside the window.
     - serious
     - Reset clears the tail code. A rising en starts a search that always
       completes, and a low en afterwards keeps the final code, done and
       fail.
     - logic test bench (en falling during a search, en low after done,
       reset)
   * - A1
     - Every MOS device of the first cut runs the kit's quasi-static default
       (rfmode=0), which leaves the inversion-mode varactors lossless. One
       first-cut varactor (5.75 um / 0.5 um, 5 fingers) reads a Q above 1,000
       at 12 GHz that way and 1.8 to 2.8 with rfmode=1, and with rfmode=1 on
       the varactors alone the tank does not reach the threshold at code 31
       at tt.
     - serious
     - Fixed. The pair, varactors, band switches, detector followers and
       buffer pair carry rfmode=1. The varactors use gate lengths of 0.15 and
       0.18 um with fingers near 2.5 um. The pair grew to 18 um and the tail
       unit to 90 uA for the real tank, and the detector followers and band
       bank shrank to give the capacitance back. The buffer became two
       stages, so that its smaller first pair still drives 300 mV into the
       load at the slow corners.
     - every row on the redesigned core's extraction, in the runs that the README
       names, and the varactor bench, which prints each varactor half's C
       and Q at 12 GHz against vctrl
   * - A2
     - Calibration and the tuning bench's trims run only in band 4, while a
       die calibrates in the band that covers it, so the other bands' Kvco and
       coverage are judged at a swing that no die in those bands has.
     - serious
     - Fixed. The tuning bench trims band 0, band 7, the calibration band
       and the survey's likeliest covering band at both threshold shifts,
       and judges each band's coverage, Kvco and swing at its own final
       codes. The calibration bench runs in each corner's band from
       model/bands.txt, the band that covers with the most margin on the
       redesigned core's extraction (band 3, and band 2 at ff_cold).
     - tuning bench at every corner, rows tuning_low, tuning_high, kvco_mean
       and kvco_peak, and row calibrated_swing
   * - A3
     - Capacitance-only extraction leaves out the tank path's series
       resistance. Each ohm in series acts as about 4.3 kohm in parallel.
     - minor
     - Open in part. The core is drawn in Magic with its tank nets on a
       TopMetal1 trunk and every varactor gate bar tapped through via arrays.
       By Magic's typical via values each varactor keeps about 1.75 ohm in
       series, about 1.5 % more tank loss, which no bench simulates, since
       every bench runs the capacitance-only extraction.
     - estimate only
   * - A4
     - The AC-coupled upper varactor half has its gates on 20 kohm of rhigh,
       whose noise alone gives -93 to -99 dBc/Hz at 1 MHz, and the divider
       pushes the frequency with the supply.
     - minor
     - Fixed. Both varactor halves have their gates on the tank, and the
       halves' gate lengths of 0.15 and 0.18 um offset their C-V curves.
       With the calibrated swing smoothing the curve, the peak Kvco stays
       under the limit without an offset half.
     - noise bench, row kvco_peak
   * - A5
     - The covering band is 2 at tt and 3 at the slow corners, which leaves
       about 12 fF of room at ff_cold for the extracted wiring.
     - minor
     - Fixed. Every bench runs the drawn core's extraction. On the
       redesigned core band 3 covers at tt, ss_hot and ss_cold and band 2
       at ff_cold (tuning bench in the CI run that the README names), and
       the crossings cover in bands 1, 2 and 5 (make crossings on commit
       421d07a), each with bands to spare on both sides.
     - tuning bench's covering band at every corner and at the passives
       crossings, and make survey
   * - A6
     - calibration.settle_ns counted only to the swing's last entry into the
       window, while trials kept moving the code and the swing until done.
     - minor
     - Fixed. The figure counts to the later of done and the swing's last
       entry.
     - row calibration_time, and the post script's tests
   * - B1
     - The rows that the specification judges on the extracted core ran the
       schematic, with the extraction's tank wiring added on top of the
       schematic's own layout estimate. On the extraction the covering band
       at tt is 4, not 2, and band 4 covers at ss_hot by a few MHz at most.
     - serious
     - Fixed. signoff/klovco.toml gives vco_core its layout key, the
       estimated tank wiring is gone, and every bench of both configurations
       simulates the extraction, the model bench's fit included. tuning_low
       at ss_hot, which the first core missed on its extraction, is met by
       the redesigned core (band 3, 11.703 GHz).
     - every row of the models configuration in the CI run that the README
       names, whose results table gives each figure's view
   * - B2
     - The pending row for extracted benches started with 'tool:', though
       signoff documents finger-by-finger simulation of RF transistors, and
       its key let the configuration read SIGNOFF PASS.
     - serious
     - Fixed. The row is gone. The cost is met by bench design, with the
       frequency corrected for trapezoidal integration so that a coarser
       step keeps its accuracy, and with shorter and fewer runs of the core.
     - signoff/pending, and the README's cost table and CI time
   * - B3
     - The logic bench runs on committed parameter files that CI never
       remade, so a change to a cell, the band-bit fault included, left it
       unchanged, and one file held swing_limit 6.1e38.
     - serious
     - Fixed. The model bench prints each corner's largest parameter
       difference from the committed file under the project's row
       parameter_drift, and make model-parameters rewrites the files. The
       fit keeps every parameter inside a physical range, and a file with
       a value outside it is refused.
     - row parameter_drift at every corner, the band-bit fault, whose model
       runs print the drift too, and tests/test_model.py
   * - B4
     - The DAC rows hold the tail at vdd - 0.45 V, a bias that the
       oscillator gives only at tt. At the slow corners the units run near
       triode and the headroom budget is printed nowhere.
     - serious
     - Fixed. The DAC benches hold the tail at each corner's oscillating
       tail voltage (tail_v in signoff/vco_core.toml, from the tuning
       bench), and the calibration bench prints tail_headroom_v, the units'
       least Vsd less Vdsat. The units are 24 um / 0.2 um in two 12 um
       fingers, at a lower current density, and leave 73 and 60 mV at
       ss_hot and at least 138 mV elsewhere (CI run that the README names,
       -20 and +20 mV shifts).
     - rows dac_full_scale and dac_carry at the core's tail voltage, the
       calibration bench's tail_headroom_v
   * - B5
     - The calibration, model and logic benches chose the band from the
       supply, which does not tell the crossings apart and was wrong on the
       extraction.
     - minor
     - Fixed. model/bands.txt gives each corner's calibration band, which
       those benches and the noise and trip benches read by the corner's
       name. The tuning bench prints the table's band and its margins, and
       the README shows from the CI run that it is the covering band.
     - tuning bench's calibration_band_margin_mhz at every corner,
       tests/test_bands.py
   * - B6
     - Every bench feeds vctrl through 1 kohm with no capacitor, so about
       50 mV of the tank's second harmonic rides on vctrl.
     - minor
     - Fixed. Every bench feeds vctrl through 100 ohm with a 1 pF cap_cmim
       at the pin, as a loop filter's shunt capacitor would sit, and the
       datasheet asks for at least 1 pF at the pin.
     - tuning and model benches
   * - B7
     - The failure notes gave a multi-finger varactor less capacitance than
       its fingers apart, and the core's netlist gave the short varactor
       half a Q of 15 to 24.
     - minor
     - Fixed. Both follow the varactor bench, which now covers the
       redesigned core's three varactor lengths and the 0.25 um one finger
       by finger, as the extraction gives it.
     - varactor bench
   * - B8
     - The detector mismatch limit of 11 mV came from an ending at ss_hot
       that a bench bug caused.
     - minor
     - Derived again. The redesigned core's calibrated swing on the
       extraction leaves its least room at the window's top edge, and 3
       sigma there would allow more than 11 mV, so the limit stays at 11 mV
       rather than being eased. The configuration's comment gives the
       derivation.
     - row detector_swing_mismatch
   * - B9
     - Each DAC bit switches its units' gates onto the mirror gate, so a
       code step kicks every unit's bias. When the margin step turns bit 4
       on, the oscillation stops for 10 to 20 ns after done, and a swing
       after an ordinary step is still short when the comparator samples.
     - serious
     - Fixed. The units' gates switch onto a line driven by a 900 uA diode
       master that a servo holds to the mirror master's current density,
       and each bit's pull-up turns off through a slow inverter, so an
       outgoing bit keeps its current until the incoming bit is on. done
       rises two cycles after the final code is set, and the calibration
       bench prints the least swing from done to its end.
     - DAC step bench (row dac_step_settle, 3.0 to 4.1 ns), the servo's
       peaking (row dac_servo_peaking), rows typical_swing_after_done and
       swing_after_done
   * - B10
     - The datasheet kept the swing in the window after calibration. With
       the code held it exceeds 0.8 V near vctrl 0.2 V, and the model's
       swing ignores vctrl and band.
     - minor
     - Stated in the datasheet.
     - README's fixed-vctrl holds, outside CI

Band selection error budget
---------------------------

Band search, which is not built yet, will count the tank at code 31 and
vctrl 0.6 V in one band and jump by counts per band. A band chosen on a
frequency covers 11.8 to 12.4 GHz if that frequency lies within
e = (R - 600 MHz - s) / 2 of the right one, where R is the band's range and
s the band step. The table gives each corner's covering band from the
tuning bench in the CI run that the README names. The count offset is the frequency at
code 31 and 0.6 V less the middle of the band's range at its final codes,
and the position is where 0.6 V sits in that range, as a fraction above its
low end, at the two threshold shifts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - R
     - s
     - e
     - At code 31 and 0.6 V
     - Count offset
     - Position of 0.6 V
   * - tt
     - 3
     - 899.0 MHz
     - 78.4 MHz
     - 110.3 MHz
     - 11.973 GHz
     - -113.1 MHz
     - 0.265 to 0.311
   * - ss_hot
     - 3
     - 829.7 MHz
     - 87.9 MHz
     - 70.9 MHz
     - 12.039 GHz
     - -78.8 MHz
     - 0.347 to 0.363
   * - ss_cold
     - 3
     - 953.7 MHz
     - 88.8 MHz
     - 132.4 MHz
     - 12.080 GHz
     - -64.6 MHz
     - 0.381 to 0.397
   * - ff_cold
     - 2
     - 923.9 MHz
     - 67.4 MHz
     - 128.3 MHz
     - 11.943 GHz
     - -155.7 MHz
     - 0.216 to 0.267

A target count can take out the offset's mean, but not its spread over the
corners, 91.1 MHz in all, or 45.6 MHz either way. With one tank cycle of
quantisation at each end of a 64 ns window (31 MHz in all) and the plan's
10 MHz for stopping the prescaler, which is not built, the count's error
comes to 86.6 MHz. The plan starts band search only where e is at least
that error, so that R - 600 MHz - s is at least twice it. The budget closes
at tt, ss_cold and ff_cold, but not at ss_hot, where e is 70.9 MHz because
R is 830 MHz, short of the plan's 850 MHz. The offset's spread follows
where 0.6 V sits in the range, which moves from 0.22 at ff_cold to 0.40 at
ss_cold, so a count at a vctrl nearer the middle of that movement, or a
wider band at ss_hot, is needed before band search can start.
