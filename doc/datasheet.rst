klovco datasheet
================

klovco is a 12 GHz voltage-controlled oscillator for IHP SG13G2 that sets
its own swing. A PMOS cross-coupled pair drives two 50 ohm lines shorted at
their far ends. Inversion-mode PMOS varactors tune it with vctrl, and a
3-bit band bank moves the whole curve in steps of 70 to 90 MHz. After you
raise en, a state machine searches the 5-bit tail current DAC for the least
code whose swing a peak detector and a StrongARM comparator find above a
threshold, and adds one code. Every die leaves calibration with a
differential peak swing between 0.4 and 0.8 V at the band and vctrl that it
was calibrated at. The code then holds, and the swing rises as vctrl moves
away from about 0.6 V. With the code held, it can rise above 0.8 V near
vctrl 0.2 V at every corner. A two-stage buffer drives the outputs.

You get the blocks as SPICE subcircuits in ``cells/``, the calibration logic
as synthesisable SystemVerilog in ``rtl/klovco_cal.sv``, the drawn core in
``layout/``, and a real-number model of the core in
``model/klovco_model.sv`` with its parameters at four corners.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Calibration clock clk
     - 100 MHz
   * - Reference current iref
     - 50 uA, sunk by the IP
   * - Control vctrl
     - 0.2 to 1.0 V
   * - Shunt capacitance at the vctrl pin
     - at least 1 pF to vss
   * - Detector bias vdet
     - about 0.6 V
   * - Threshold vthr
     - vdet + 0.15 V
   * - Load on outp and outn
     - 50 fF each

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vdd, vss
     - supply
     - single supply
   * - vctrl
     - analog in
     - varactor control, frequency falls as it rises. The varactors put
       the tank's second harmonic on this pin, so place the loop filter's
       shunt capacitor at the pin (see the operating conditions).
   * - band0 to band2
     - digital in
     - band code, higher codes tune lower
   * - iref
     - analog in
     - reference for the tail DAC and every bias
   * - vdet, vthr
     - analog in
     - gate bias of the detector's followers and of their replica
   * - clk
     - digital in
     - calibration clock and comparator strobe
   * - rst_n
     - digital in
     - asynchronous reset, clears the tail code and stops the oscillator
   * - en
     - digital in
     - a rising edge starts a calibration
   * - outp, outn
     - analog out
     - buffered oscillator output
   * - code0 to code4, done, fail
     - digital out
     - calibration result

Calibration
-----------

Hold rst_n low until the supply, iref, clk and the biases are up, and set
the band and vctrl. Every calibration in the results below ran at
vctrl 0.6 V. Reset leaves the tail code at 0, so the oscillator is off.
Release rst_n, then raise en. The logic synchronises en and starts the
search at code 16, which it holds six cycles so the tank can start. Each
later bit takes three cycles: the code changes, the tank and detector settle
for two, and the comparator's answer is read. A bit whose code clears the
threshold is dropped. With the last bit's answer the logic sets the final
code, two above the largest code that failed, which is one above the least
code that clears. It holds that code two cycles, as long as a trial settles
before its strobe, and then raises done. done rises at the 23rd rising clk
edge after en, 225 ns after en in the calibration bench.

.. list-table::
   :header-rows: 1

   * - Step
     - Rising clk edges after en
   * - en synchronised
     - 1 and 2
   * - first trial, code 16, with start-up
     - 3 to 9
   * - bits 3 to 0, three edges each, the final code set at the last
     - 10 to 21
   * - final code settles
     - 22
   * - done
     - 23

fail rises with done when code 31 does not clear the threshold, or when
every trial clears down to code 1, so the final code is 31 or 2. When
code 31 is the least code that clears, the final code is 31 with no margin
code, and fail stays low. Once done is high the code, done and fail hold
until the next rising en or reset. A falling en during a search does not
stop it. The search keeps to the band that you set, since band selection
inside the search is not built yet.

A comparator offset of up to 20 mV at vthr moves the calibrated swing by
about 55 mV, by the model bench's swing per volt of vthr below. The results
include it.

Results
-------

Every row below comes from the drawn core's extraction, with the other
blocks as schematics. Every row comes from the fresh-clone CI run of
commit 671a915 that the README names.
The typical column is tt, and minimum and maximum span the corners that the
row names: tt, ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold
(1.32 V, -20 C), with the kit's worst-case passives at the slow corners and
best-case passives at the fast one. Every frequency is corrected for the
phase error of trapezoidal integration. The trip code's mismatch row gave
16 to 17 over 3 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 14 10 20

   * - Row
     - Limit
     - Minimum
     - Typical
     - Maximum
     - Note
   * - Lowest frequency of the covering band, vctrl 0.2 to 1.0 V (tuning_low)
     - at most 11.8 GHz
     - 11.636
     - 11.636
     - 11.703
     -
   * - Highest frequency of the covering band (tuning_high)
     - at least 12.4 GHz
     - 12.533
     - 12.535
     - 12.622
     -
   * - Mean tuning gain, bands 0, 7 and the calibration band (kvco_mean)
     - 0.5 to 1.6 GHz/V
     - 1.058
     - 1.135 to 1.275
     - 1.384
     -
   * - Largest tuning gain (kvco_peak)
     - at most 2.5 GHz/V
     - 1.646
     - 1.865 to 2.120
     - 2.182
     -
   * - Swing after calibration, nominal threshold (typical_swing)
     - 0.4 to 0.8 V
     -
     - 0.652
     -
     - tt only
   * - Swing after calibration, threshold moved 20 mV either way (calibrated_swing)
     - 0.4 to 0.8 V
     - 0.567
     - 0.596 to 0.702
     - 0.713
     -
   * - Least swing from done to the end of the run (swing_after_done, own row)
     - 0.4 to 0.8 V
     - 0.566
     - 0.594 to 0.700
     - 0.711
     -
   * - Time from enable to a swing that stays in the window (calibration_time)
     - at most 400 ns
     - 225.28
     - 225.29
     - 225.32
     -
   * - Comparator offset at vthr, mean and 3 sigma of 30 samples (comparator_offset)
     - within 20 mV
     - -11.8
     -
     - +15.2
     - tt only
   * - Supply power after calibration (power)
     - at most 17 mW
     -
     - 11.04
     -
     - tt only
   * - Buffer output at 12.4 GHz into 50 fF a side (buffer_swing)
     - at least 300 mV
     - 363.3
     -
     - 417.2
     - ss_hot and ss_cold
   * - Model frequency error against the transistors (model_agreement)
     - at most 1 %
     - 0.333
     - 0.547
     - 0.627
     - model against the extraction
   * - Phase noise at 1 MHz, Leeson estimate from .noise (phase_noise, stretch)
     - at most -100 dBc/Hz
     -
     - -103.05
     -
     - tt only
   * - Committed model parameters against a fresh fit (parameter_drift, own row)
     - at most 0.1 %
     - 0
     - 0
     - 0
     - model
   * - Detector trip, sigma of 30 samples (detector_swing_mismatch, own row)
     - at most 11 mV
     - 1.93
     - 2.29
     -
     - tt and ss_hot
   * - Largest band step (band_step, own row)
     - at most 230 MHz
     - 78.1
     - 82.2
     - 97.3
     - model
   * - Tail DAC's major carry, 30 samples (dac_carry, own row)
     - 0.5 to 1.5 LSB
     - 0.77
     -
     - 1.15
     - tt only
   * - Tail DAC's full scale (dac_full_scale, own row)
     - 2.5 to 3.1 mA
     - 2.617
     - 2.880
     - 3.075
     -
   * - Tail current settled within 1 % after 15 to 16 and back (dac_step_settle, own row)
     - at most 5 ns
     - 2.96
     - 3.11
     - 4.11
     -
   * - Peaking of the tail current's response to iref (dac_servo_peaking, own row)
     - at most 2.3 dB
     - 0
     - 0.15
     - 0.53
     -

The calibration logic's rows are met too, and its section below gives them.
The drawn core has no LU.b or wide-metal spacing violation.

The phase noise is a stretch figure and an estimate. ngspice has no periodic
noise analysis, so the noise bench takes the tank's noise from .noise at the
calibrated code and applies Leeson's formula with the Q of the tank's phase
slope.

Model
-----

The model in ``model/klovco_model.sv`` stands in for the core, its lines and
its loads in your chip's simulations. It takes vctrl and vdd as reals in
volts, band and tail_code as logic, and gives the frequency in hertz and the
differential peak swing in volts. Its swing is the calibration band's at
vctrl 0.6 V, and it follows neither vctrl nor band. Give it one corner's
parameters with ``+model_parameters=model/parameters/CORNER.txt`` or its
task load_parameters. The files cover tt, ss_hot, ss_cold and ff_cold, and
``make model-parameters`` makes them again from the model bench.

The frequency solves the shorted line's resonance,
tan(omega l / v) = 1 / (omega C0 Z0), with Z0 of 50 ohm and l / v of
12.1 ps. C0 adds a fixed load, each band bit's step, a small term in the
tail current and the varactors. The varactors' curve is
C(u) = span (1 + tanh((u - middle) / width)) / 2, with u the control less
the tank node's voltage, and at a node amplitude a they give their charge's
fundamental, (1/pi) times the integral over a cycle of
C(vctrl - a cos t) sin^2 t. Swing flattens the curve in this way.

The pair gives a differential current gm A - 3/4 g3 A^3 at swing A, with gm
equal to the tail current over a knee voltage, against the tank's loss
A / R. The swing settles where A^2 = 4/3 (I / knee - 1 / R) / g3, rounded
into a limit that moves with vdd. Between settled states the swing follows
dA/dt = (gm - 1/R) A / 2C - 3/4 g3 A^3 / 2C, held above the tank's thermal
noise. A code change therefore takes time to show, a code below the start
lets the swing die away, and the tank starts again from noise.

The model bench fits the model at each corner on the drawn core's
extraction, with its lines and loads. It finds the start code from the
tank's small-signal conductance and runs the tail at five codes above it and
at code 31 in the corner's calibration band. From the fitted swing and the
detector's threshold it takes the code that calibration would end at, and
ramps vctrl over 0.2 to 1.0 V in bands 0, 1, 3 and 7 at that code in one
run. It then runs the fitted model in Icarus in bands 2 and 6 at the code
below, at control voltages between the fit's, and compares its frequency
with the transistors' there. Every frequency is corrected for the phase
error of trapezoidal integration. The bench also prints the detector's
threshold as a swing, which the logic bench uses, and how far the committed
parameter file lies from its fresh fit.

.. list-table:: The model bench's fits on the extraction in the CI run of 671a915, which ``model/parameters/`` holds
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Largest error of the fit, %
     - 0.11
     - 0.13
     - 0.18
     - 0.11
   * - Largest swing error of the fit, mV
     - 1.4
     - 0.9
     - 0.8
     - 2.1
   * - Fixed load per node, fF
     - 160.9
     - 158.7
     - 158.3
     - 162.2
   * - Band bits 0, 1, 2, fF
     - 4.0, 7.7, 13.9
     - 4.2, 8.4, 15.3
     - 4.5, 8.5, 15.8
     - 3.0, 7.0, 12.0
   * - Varactor span per node, fF
     - 50.7
     - 48.7
     - 51.1
     - 52.9
   * - Varactor curve's middle and width, V
     - 0.465, 0.118
     - 0.479, 0.144
     - 0.524, 0.115
     - 0.438, 0.103
   * - Tail current a code, uA
     - 86.9
     - 76.8
     - 74.8
     - 92.9
   * - Start code
     - 11
     - 15
     - 12
     - 9
   * - Detector threshold as swing, V
     - 0.563
     - 0.593
     - 0.513
     - 0.566
   * - Swing per volt of vthr
     - 2.30
     - 2.82
     - 2.00
     - 2.59
   * - Calibration code
     - 17
     - 21
     - 17
     - 15

The pair's knee, cubic term, the tank's resistance and the supply limit are
fitted as well. They describe the swing's shape and start-up, not the
devices, and the parameter files give them.

``make model-records`` runs the model over every band, code and control
voltage at each corner. With the committed parameters it finds bands 1 to
5 covering 11.8 to 12.4 GHz at tt, 2 to 5 at ss_hot, 2 to 6 at ss_cold and
0 to 5 at ff_cold, each at its corner's calibration code. Over the codes
whose swing lies in the window, the code moves a band's frequency by up to
176 MHz.

Calibration logic
-----------------

``rtl/klovco_cal.sv`` holds 21 registers, all cleared by rst_n.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Use
   * - en synchroniser
     - 3
     - two stages, and the last value for the rising edge
   * - state
     - 2
     - idle, search or final
   * - trial_bit
     - 5
     - the bit under trial
   * - wait_count
     - 3
     - cycles left for the tank and detector to settle, after a trial code or the final code
   * - tail_code
     - 5
     - the tail DAC's code
   * - failed
     - 1
     - fail's value, held until done
   * - done, fail
     - 2
     - the result

cmp is not synchronised. The comparator's latch changes just after a rising
clk edge and holds until the next, so the logic samples it one cycle after
the strobe that made it.

The logic bench runs the logic in Icarus against the model at each corner's
parameters, with the threshold at its nominal value and moved by 20 mV
either way, and checks done, fail, the least swing from done to 400 ns and
the swing at 400 ns. At tt it also
runs a comparator stuck high and stuck low, a threshold above code 31's
swing, en falling during a search and reset during a search. A bench with an
abstract comparator runs every trip code from 1 to 31, and a reset test
counts unknown outputs from the first reset on. ``make flow`` takes the
logic through the kit's stock OpenROAD flow and times the routed layout at
the slow and fast corners with a 5 % derate.

.. list-table:: The logic's rows in the CI run
   :header-rows: 1

   * - Figure
     - Result
   * - Checks of the logic benches (logic_checks)
     - 268
   * - Failed checks (logic_failures)
     - 0
   * - Outputs unknown after reset (reset_unknowns)
     - 0
   * - Routing and DRC violations of the routed logic (flow_violations)
     - 0
   * - Worst setup slack, slow and fast corners (setup_slack)
     - 6.70 and 7.36 ns
   * - Worst hold slack, slow and fast corners (hold_slack)
     - 0.30 and 0.10 ns
   * - Standard cells before fill
     - 140, 2,103 um2

Area
----

The drawn core, with the pair, the tail DAC and its servoed gate line, the
varactors and the band bank, measures 11,329 um2 (``make layout``). The routed logic
sits in a 100 um by 100 um die that leaves room for the stock power ring
(``make flow``). The lines, the peak detector, the comparator, the buffer
and the bias are not drawn, so the whole IP's area is not known yet.

.. image:: vco_core_layout.png
   :width: 60 %

Plots
-----

``make datasheet-plots`` draws these with ``doc/plots.py`` from the model's
records at the committed parameters, the model bench's transistor points and
one calibration run at tt, all on the drawn core's extraction. The plots
here take the transistor points from the model bench runs that wrote the
committed files, which the CI run of 671a915 repeated, and the calibration
run at tt from that CI run.

.. image:: tuning.png

Frequency against vctrl in every band at tt, ss_hot and ff_cold, from the
model at each corner's calibration code, with the transistors' points from
the model bench, taken at that code in bands 0, 1, 3 and 7.

.. image:: swing.png

Swing against tail code at every corner, from the model, with the
transistors' swing runs and each corner's calibration code.

.. image:: calibration.png

Calibration from enable at tt on the extraction, from the CI run of
671a915. The search tries 16, 8, 12, 14 and 15 and ends at code 17, and
done rises two cycles after the final code, 225.3 ns after enable. The
swing settles at 0.652 V. At code 8 the tank stops, and code 12 starts it
again within the trial. The steps down from 16 and up to 17 overshoot
briefly, to 0.94 V at 17, before done.
