klovco datasheet
================

klovco is a 12 GHz voltage-controlled oscillator for IHP SG13G2 that sets
its own swing. A PMOS cross-coupled pair drives two 50 ohm lines shorted at
their far ends. Inversion-mode PMOS varactors tune it with vctrl, and a
3-bit band bank moves the whole curve in steps of about 0.1 GHz. After you
raise en, a state machine searches the 5-bit tail current DAC for the least
code whose swing a peak detector and a StrongARM comparator find above a
threshold, and adds one code. Every die then oscillates with a differential
peak swing between 0.4 and 0.8 V. A two-stage buffer drives the outputs.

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
     - varactor control, frequency falls as it rises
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
the band and vctrl. Reset leaves the tail code at 0, so the oscillator is
off. Release rst_n, then raise en. The logic synchronises en and starts the
search at code 16, which it holds six cycles so the tank can start. Each
later bit takes three cycles: the code changes, the tank and detector settle
for two, and the comparator's answer is read. A bit whose code clears the
threshold is dropped. The last cycle adds two to the largest code that
failed, which leaves the final code one above the least code that clears.
done rises at the 22nd rising clk edge after en, 215 ns after en in the
calibration bench.

.. list-table::
   :header-rows: 1

   * - Step
     - Rising clk edges after en
   * - en synchronised
     - 1 and 2
   * - first trial, code 16, with start-up
     - 3 to 9
   * - bits 3 to 0, three edges each
     - 10 to 21
   * - margin code and done
     - 22

fail rises with done when code 31 does not clear the threshold, or when
every trial clears down to code 1, so the final code is 31 or 2. Once done
is high the code, done and fail hold until the next rising en or reset. A
falling en during a search does not stop it. The search keeps to the band
that you set, since band selection inside the search is not built yet.

A comparator offset of up to 20 mV at vthr moves the calibrated swing by
about 55 mV, by the model bench's swing per volt of vthr below. The results
include it.

Results
-------

Every row below comes from the fresh-clone CI run of commit 9b198ef, which
``signoff run`` judged on every configuration in ``signoff/``. The typical
column is tt, and minimum and maximum span the corners that the row names:
tt, ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V,
-20 C), with the kit's worst-case passives at the slow corners and best-case
passives at the fast one. The view says what was
simulated. "Schematic" is the blocks' netlists with the drawn core's tank
wiring as estimated loads.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 14 10 20

   * - Row
     - Limit
     - Minimum
     - Typical
     - Maximum
     - View
   * - Lowest frequency of the covering band, vctrl 0.2 to 1.0 V (tuning_low)
     - at most 11.8 GHz
     - 11.719
     - 11.719
     - 11.764
     - schematic
   * - Highest frequency of the covering band (tuning_high)
     - at least 12.4 GHz
     - 12.421
     - 12.421
     - 12.491
     - schematic
   * - Mean tuning gain, bands 0, 7 and covering (kvco_mean)
     - 0.5 to 1.6 GHz/V
     - 0.809
     - 0.852 to 0.981
     - 1.094
     - schematic
   * - Largest tuning gain (kvco_peak)
     - at most 2.5 GHz/V
     - 1.419
     - 1.555 to 1.775
     - 1.935
     - schematic
   * - Swing after calibration, nominal threshold (typical_swing)
     - 0.4 to 0.8 V
     -
     - 0.678
     -
     - schematic, tt only
   * - Swing after calibration, threshold moved 20 mV either way (calibrated_swing)
     - 0.4 to 0.8 V
     - 0.592
     - 0.632 to 0.721
     - 0.721
     - schematic
   * - Time from enable to a swing that stays in the window (calibration_time)
     - at most 400 ns
     - 215.3
     - 215.3
     - 224.7
     - schematic
   * - Comparator offset at vthr, mean and 3 sigma of 30 samples (comparator_offset)
     - within 20 mV
     - -14.8
     -
     - +16.4
     - schematic, tt only
   * - Supply power after calibration (power)
     - at most 17 mW
     -
     - 9.99
     -
     - schematic, tt only
   * - Buffer output at 12.4 GHz into 50 fF a side (buffer_swing)
     - at least 300 mV
     - 334.1
     -
     - 391.1
     - schematic, ss_hot and ss_cold
   * - Model frequency error against the transistors (model_agreement)
     - at most 1 %
     - 0.19
     - 0.25
     - 0.36
     - model against schematic
   * - Phase noise at 1 MHz, Leeson estimate from .noise (phase_noise, stretch)
     - at most -100 dBc/Hz
     -
     - -102.3
     -
     - schematic, tt only
   * - Detector trip, sigma of 30 samples (detector_swing_mismatch, own row)
     - at most 11 mV
     - 1.93
     - 2.29
     -
     - schematic, tt and ss_hot
   * - Trip code, 3 samples (trip_code_mismatch, own row)
     - 10 to 29
     - 18
     -
     - 19
     - schematic, tt only
   * - Largest band step (band_step, own row)
     - at most 230 MHz
     -
     - 92.1
     - 106.6
     - model, tt and ss_cold
   * - Tail DAC's major carry, 30 samples (dac_carry, own row)
     - 0.5 to 1.5 LSB
     - 0.94
     -
     - 1.16
     - extracted core, tt only
   * - Tail DAC's full scale (dac_full_scale, own row)
     - 2.5 to 3.1 mA
     - 2.611
     - 2.647
     - 2.660
     - extracted core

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
differential peak swing in volts. Give it one corner's parameters with
``+model_parameters=model/parameters/CORNER.txt`` or its task
load_parameters. The files cover tt, ss_hot, ss_cold and ff_cold, and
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

.. list-table:: The model bench's fits in the CI run, which ``model/parameters/`` holds
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Largest error of the fit, %
     - 0.08
     - 0.10
     - 0.16
     - 0.10
   * - Largest swing error of the fit, mV
     - 0.6
     - 0.9
     - 2.7
     - 7.2
   * - Fixed load per node, fF
     - 172.2
     - 173.5
     - 173.4
     - 171.2
   * - Band bits 0, 1, 2, fF
     - 4.2, 8.8, 17.8
     - 4.8, 9.9, 20.0
     - 4.7, 9.9, 20.0
     - 3.8, 7.6, 15.5
   * - Varactor span per node, fF
     - 38.7
     - 37.2
     - 37.9
     - 40.4
   * - Varactor curve's middle and width, V
     - 0.473, 0.082
     - 0.489, 0.117
     - 0.536, 0.042
     - 0.441, 0.066
   * - Tail current a code, uA
     - 81.9
     - 70.9
     - 70.2
     - 87.2
   * - Detector threshold as swing, V
     - 0.586
     - 0.618
     - 0.552
     - 0.579
   * - Swing per volt of vthr
     - 2.75
     - 2.72
     - 2.74
     - 2.74
   * - Calibration code
     - 19
     - 23
     - 19
     - 18

The pair's knee, cubic term, the tank's resistance and the supply limit are
fitted as well. They describe the swing's shape and start-up, not the
devices, and the parameter files give them.

``make model-records`` runs the model over every band, code and control
voltage at each corner. With the committed parameters it finds band 2
covering 11.8 to 12.4 GHz at tt and ss_hot, bands 2 and 3 at ss_cold and
bands 1 and 2 at ff_cold, each at its corner's calibration code. Over the
codes whose swing lies in the window, the code moves a band's frequency by
up to 147 MHz.

Calibration logic
-----------------

``rtl/klovco_cal.sv`` holds 20 registers, all cleared by rst_n.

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
     - idle, search or margin
   * - trial_bit
     - 5
     - the bit under trial
   * - wait_count
     - 3
     - cycles left for the tank and detector to settle
   * - tail_code
     - 5
     - the tail DAC's code
   * - done, fail
     - 2
     - the result

cmp is not synchronised. The comparator's latch changes just after a rising
clk edge and holds until the next, so the logic samples it one cycle after
the strobe that made it.

The logic bench runs the logic in Icarus against the model at each corner's
parameters, with the threshold at its nominal value and moved by 20 mV
either way, and checks done, fail and the swing at 400 ns. At tt it also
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

The drawn core, with the pair, the tail DAC and its mirror, the varactors
and the band bank, measures 6,560 um2 (``make layout``). The routed logic
sits in a 100 um by 100 um die that leaves room for the stock power ring
(``make flow``). The lines, the peak detector, the comparator, the buffer
and the bias are not drawn, so the whole IP's area is not known yet.

.. image:: vco_core_layout.png
   :width: 60 %

Plots
-----

``make datasheet-plots`` draws these with ``doc/plots.py`` from the model's
records at the committed parameters, the model bench's transistor points and
one calibration run of the schematic at tt. The plots here take the
transistor points and the calibration run at tt from the CI run.

.. image:: tuning.png

Frequency against vctrl in every band at tt, ss_hot and ff_cold, from the
model at each corner's calibration code, with the transistors' points from
the model bench. The fit's points are at code 24, whose larger swing
flattens the curve against the lines.

.. image:: swing.png

Swing against tail code at every corner, from the model, with the
transistors' swing runs and each corner's calibration code.

.. image:: calibration.png

Calibration from enable at tt on the schematic. The search tries 16, 24,
20, 18 and 19 and ends at code 20.
