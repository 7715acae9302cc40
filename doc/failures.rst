Design failures
===============

Each failure met while the core was designed, with its cause and fix.

Core and line
-------------

Varactor halves offset by gate length
   Gate lengths of 0.2 and 1.0 um moved the C-V transition by only about
   50 mV, which left a peak-to-mean tuning gain near 2.1 at 0.25 V of tank
   amplitude. The upper half is now coupled to the tank through a cap_cmim
   with its gates held at 0.3 of the supply, and the ratio is 1.25 to 1.47.

Turning a bit on stopped the tank
   With 0.5 um DAC units and 0.5 pF on the mirror gate, turning bit 4 on
   lifted the gate so far that the tank stopped at code 16 after it had
   started at 15. Units of 0.25 um and a 2 pF MOS capacitor on the mirror
   gate cut the step to about 35 mV.

One kick did not start every code
   In the tuning bench's step through the codes, one kick had died out long
   before a code could start the tank. The step kicks the tank once per code.

Real loads lowered the bands
   Replacing a 25 fF estimate by the real buffer and detector lowered the
   bands by 0.47 GHz and moved start-up from code 7 to 15. The pair and the
   band switches were sized again with the real loads.

Band 7 did not start at ss_hot
   With 7 um band switches (Q near 13) and a 20 um pair, band 7 did not start
   within 10 ns at the trimmed code. Switches of 10 um for each 8 fF and a
   24 um pair fixed it.

Start-up at 0.4 of the trip code, not met
   The start code is 0.73 to 0.83 of the trip code. Reaching 0.4 needs a gm/Id
   of at least 15 at start-up, which would take a pair about five times
   wider than the line and the load budget can carry. The swing window holds
   on the simulated swing-versus-code table all the same.

Tank with the kit's non-quasi-static model
------------------------------------------

The failures below were met while the first cut was redesigned with rfmode=1
on every device of the tank's path.

Lossless varactors
   The first cut ran the kit's default rfmode=0, which has no channel, gate
   or well resistance, so its 0.5 um varactors read a Q above 1,000 at
   12 GHz. With rfmode=1 they read 1.8 to 2.8 and the tank did not reach the
   threshold at code 31 at tt. Gate lengths of 0.15 and 0.18 um give a Q of
   15 to 24 and 8 to 16 for one 10 um device, with a C-V ratio of 1.6 and 1.8.

Short varactor fingers lost Q
   More fingers of the same width lowered Q with rfmode=1. A 10 um device of
   0.18 um read Q of 7.7 to 15.9 with 5 fingers and 5.2 to 11.5 with 20,
   while a single 10 um finger lost to gate resistance (4.0 to 8.2). Fingers
   of 2 to 2.5 um give the best Q.

Buffer input too lossy
   With rfmode=1 the buffer's 24 um input pair took 33 fF and about 900 ohm
   of parallel loss from each tank node, more than any other load. The pair
   is now 8 um.

Peak Kvco at small swing
   With both varactor halves' gates on the tank, the peak Kvco is 3.7 to
   4.3 GHz/V at a code where the tank barely oscillates, since the small
   swing no longer smooths the C-V curve. At the calibrated swing it stays
   under 2 GHz/V, so the tuning bench judges Kvco at the codes that
   calibration picks in each band.

Tank wiring far above its estimate
   The first drawing of the redesign extracted about 60 fF of wiring on each
   tank node, against the first cut's 8 fF estimate, which lowers every band
   by about 1 GHz. The core was redrawn with short tank trunks through the
   varactors, varactor rings further from the gate bars and no full-length
   Metal2 on the pair and varactor strips. It now extracts 24 fF on each tank
   node (5 fF to vss, 9 fF to vctrl, 6 fF to the tail, 2 fF to the other tank
   node).

Slow corners starved the tail
   At ss_hot and 1.08 V a 16 um pair needs 0.80 to 0.90 V of Vsg, which left
   the 5.4 um DAC units 0.18 to 0.28 V against their Vdsat of 0.32 V. More
   code then added little current, so band 4 stayed short of the threshold
   at code 31 and band 7 did not start. Units and master of twice the width
   lowered Vdsat to 0.25 V, but only a wider pair gave enough conductance.
   At ss_hot in band 7 a 14 um pair reached -0.06 mS of small-signal
   conductance at code 31, -0.10 mS with units twice as wide again, and an
   18 um pair -0.39 mS. The pair is 18 um, and the buffer, detector and band
   bank gave back the capacitance it costs.

Extracted devices run finger by finger
   signoff simulates each finger of an extracted rfmode=1 device as its own
   non-quasi-static device, 86 in the drawn core against 12 instances in its
   schematic, so a 20 ns trial of the core costs 70 to 130 CPU seconds on
   the extraction. The extraction also tunes higher than the schematic.
   `make survey` put it 137 to 306 MHz higher at tt and code 24 with the
   tank wiring estimate on the schematic side. Two things in the kit's
   models cause it. A schematic device (pre_layout=1) carries the kit's own
   estimate of layout parasitics, and the kit models a multi-finger rfmode=1
   device with more loss and about 2 fF more capacitance than the same
   fingers as separate devices. The varactor bench at tt reads the core's
   18 um / 0.18 um half of 8 fingers at 22.0 to 42.3 fF and a Q of 6.2 to
   10.6 over vctrl 0.2 to 1.0 V, and the same fingers as eight devices at
   20.2 to 40.3 fF and a Q of 9.1 to 45.8. The benches first ran the
   schematic with the extraction's tank wiring added as estimated loads,
   which counted the layout twice and missed the extraction's covering band
   by two bands. Every bench now runs the extraction, and its cost is met by
   shorter runs, a coarser time step and the correction of trapezoidal
   integration's phase error (see the README's cost table).

Gear integration damped the tank
   At reltol 1e-4 gear's numerical damping left a 25 ns steady run 0.9 %
   short of its converged swing and 26 MHz low. Trapezoidal integration at
   the same reltol lands within 0.1 % of the swing and 9 MHz of the
   frequency, with a quarter fewer time points, so every bench integrates
   with trap.

Sign-off too slow with the non-quasi-static model
   A 52 ns tuning ramp took 383 CPU seconds with rfmode=1 at first, and a
   whole-circuit calibration at tt did not reach its end in 25 minutes. The
   tuning bench now trims only band 0, band 7 and the likeliest covering
   band, judges both threshold shifts from one set of trials, and finds the
   start code small-signal. A calibration run stopped 35 ns after done, at
   250 ns, until the swing turned out unsettled there.

Two searches wrote one deck
   The tuning bench's band searches each wrote the replica's DC sweep into
   the same file at once, and one of them failed. The bench runs the sweep
   once before the searches.

Offset ramp stopped under trap
   With trapezoidal integration for every bench, one mismatch sample of the
   offset bench stopped with "timestep too small" while the latch
   regenerated, and with gear another stopped on a node inside a replica
   follower's non-quasi-static model. The offset deck integrates with gear,
   and the replica followers, which rest at DC, run the kit's default
   rfmode=0.

Buffer short at ss_hot
   Cutting the buffer pair from 12 to 8 um gave each band 0.11 GHz back but
   left 205.7 mV at the outputs at ss_hot, under the 300 mV the
   specification asks. A second buffer stage fixed it (see Pair starved at
   ss_hot under Output buffer).

Pair drawn broken at ten fingers
   The layout script drew the 18 um pair in 10 fingers with a Metal3 strap
   under its minimum width and the tail unconnected, so DRC and LVS failed.
   Eight fingers of 2.25 um draw clean, and the schematic uses them.

Runs read a half-written .spiceinit
   Every ngspice run rewrote the shared .spiceinit of its bench folder, so a
   run that started while another wrote it could load none of the kit's
   compiled models. In the first fresh-clone CI of the redesign one ss_hot
   trial stopped on an unknown psp103va model. The file is now written
   beside and moved into place whole.

Operating point through source stepping
   A trial whose operating point failed gmin stepping and completed through
   source stepping was voided, since the run's log check refused every line
   with "failed". The check now keeps that fallback and still refuses a
   failed source stepping and a transient operating point.

Band bank not binary once drawn
   The first bank's 2, 4 and 8 um caps gave bits of 2.97, 6.66 and 12.94 fF
   per node at tt, 1 : 2.24 : 4.35, in a fit to the small-signal survey of
   the extraction (`make survey`, every band at code 24). The switch node's
   wiring and the switch's off capacitance took most from the small bit 0,
   and band 1 stepped 110 MHz to band 2 at ss_hot and 0.2 V. Caps of 2.3
   and 8.7 um for bits 0 and 2 overshot to 1 : 1.86 : 4.04. Caps of 2.2 and
   8.2 um, with switches of 1.7 um per 2 um of cap, give 1 : 2.00 : 4.02 at
   every corner and crossing.

Band range short of its budget
   The 26 um / 0.15 um and 18 um / 0.18 um varactors swung 39 fF per node,
   for 675 to 762 MHz of large-signal range. At 0.15 um a varactor carries
   1.4 fF of minimum capacitance per fF of swing, at 0.18 um 1.0 fF and at
   0.25 um 0.66 fF, so more of the short one lowers the bands faster than
   it widens them. The table gives the small-signal range of band 4 at tt
   and code 24 on the extraction, and the band that covers best there with
   the tuning bench's offsets.

   ============================================ ============ =============
   Varactors per node (0.15, 0.18, 0.25 um)     Band 4 range Covering band
   ============================================ ============ =============
   26, 18, none (first cut)                     814 MHz      4
   15.6, 18, 8 um                               955 MHz      about 2
   10.4, 18, 10 um                              987 MHz      3
   7.8, 13.5, 16 um                             1101 MHz     3
   5.2, 9, 18 um                                1061 MHz     3
   ============================================ ============ =============

   The second row still had the wide band switches and caps of 2.3 and
   8.7 um, the later rows the final bank. The tuning bench at tt on the third mix (commit 4a596f4) ranged band 4
   over 11.569 to 12.422 GHz at code 17 but only 11.572 to 12.393 GHz,
   821 MHz, at code 19 for the +20 mV threshold, since the larger swing
   narrows the range. The fourth mix drew with a 0.15 um varactor of three
   fingers, whose guard ring came 0.025 um from the trunk's Metal1 tap
   (M1.b). Four fingers clear it but put a source and drain strip under the
   trunk, which raised the tank's wiring to vctrl from 6.9 to 10.7 fF per
   node and lowered every band by about 100 MHz. The fifth mix took that
   back. On it (commit 496473b) the tuning bench covers in band 3 at tt,
   903 MHz wide at code 19, and in band 4 at ss_hot, where it is 857 MHz
   wide at code 23 but 833 MHz at code 25 for the +20 mV threshold, still
   short of 850 MHz. The large swing now takes 115 to 139 MHz off the high
   end and adds 45 to 61 MHz at the low end, against the 49 and 68 MHz the
   first cut showed. The 0.25 um varactor's Q of 3 to 6 also raised the
   trip code at ss_hot from 16 to 22 in band 4 and to 25 in band 7.

Peak Kvco not flattened by length
   A C-V sweep of one-finger varactors at tt puts the transitions of 0.13
   to 0.35 um fingers within about 50 mV of each other, near 0.45 V of
   vctrl, and an n-well on vdd moves a 0.18 um finger's by only about
   0.1 V. A mix of lengths widens the range but keeps the C-V curve's
   peak-to-mean slope, so the peak Kvco grows with the range.

Band range not widened at a fixed centre
   The bands at ss_hot must widen without moving, since ff_wcs covers in
   band 1 and ss_bcs in band 6. That needs fixed capacitance cut, and the
   varactors' own layout gives little. The table gives band 4 at ss_hot
   and band 0 at tt from `make survey` on the extraction, with each
   variant drawn on commit 4c46865 and not committed.

   ================================== ================== ========== ==========
   Varactor change                    ss_hot band 4      Range      tt band 0
   ================================== ================== ========== ==========
   none                               11.582-12.602 GHz  1020 MHz   1140 MHz
   18 um / 0.25 um in 6 fingers       11.667-12.656 GHz  989 MHz    1107 MHz
   20 um / 0.25 um in 6 fingers       11.567-12.603 GHz  1035 MHz   1157 MHz
   21 um / 0.25 um in 4 fingers       11.572-12.606 GHz  1034 MHz   1156 MHz
   ================================== ================== ========== ==========

   Fewer and wider fingers lower both ends of the 0.25 um varactor's C-V
   curve, so the width they free for more swing buys only about 15 MHz of
   small-signal range at the same centre, about 12 MHz once the swing is
   large. That leaves ss_hot near 845 MHz, short of 850 MHz, for 11 % more
   0.25 um swing and its loss, so the change was dropped. The 0.15 and
   0.18 um varactors in 5 fingers, with a gate rather than a strip under
   the trunk, raised the tank's wiring to vctrl from 10.7 to 11.6 fF per
   node. A C-V model of one-finger devices gives about 20 MHz more for the
   0.15 um swing moved to 0.18 um at the same centre.

   Any change that widens band 4 at ss_hot widens band 0 at tt by the same
   fraction, and tt band 0's Kvco mean of 1.32 GHz/V reaches the 1.35
   ceiling at about 2 % more range. A band range of 870 MHz at ss_hot
   therefore also needs the spread of range between bands or corners to
   shrink, not only less fixed capacitance.

Peak detector and comparator
----------------------------

Trip swing too high
   With 38 fF coupling capacitors only 81 % of the tank swing reached the
   follower gates, and a 0.15 V threshold tripped at 0.57 V of swing. The
   coupling capacitors were raised to 110 fF, which brought the trip near
   0.5 V.

Latch set the offset
   The first comparator had a fast tail and a small latch, so the input pair
   gave only about 1.6 times gain before the latch decided, and the offset
   sigma was about 6 mV. Limiting the tail current and enlarging the latch
   devices cut the latch's share to about 1 mV.

Comparison too slow for half a clock
   Comparing while clk was low took 3.9 ns of the 5 ns phase at ss_hot and
   did not match the cycle in which the logic samples. The comparator now
   compares while clk is high, through a kit inverter on the clock.

Kickback on the hold nodes
   With 390 fF hold capacitors and an 11 uA sink, the comparator's reset
   kicked det and ref by 53 mV and they recovered slowly. Hold capacitors of
   730 fF and a 22 uA sink reduced the kick to 34 mV, at the cost of moving
   the trip from 0.50 to 0.53 V of swing.

Mirror did not copy the master
   The bias mirror was first drawn as a copy of an 8 um / 1 um master, while
   the core's master is 3 um / 0.25 um. It now copies the core's master.

Output buffer
-------------

Tail in triode
   With the pair's gates at half the supply, the tail node sat at 70 mV and
   the tail carried 0.85 mA instead of 3 mA, so the output swing at ss_hot was
   180 mV. The gate bias was raised to 0.75 of the supply, the highest that
   keeps the pair saturated at the output's trough, and the tail set to 4 mA
   with 160 ohm loads.

Pair starved at ss_hot
   The 8 um pair needed 0.78 V of gate drive for half a milliamp at ss_hot,
   so the tail sat at 25 mV and carried 1.1 mA of its 4 mA. A wider pair
   loads the tank, and a single stage that puts no more than 13 fF on each
   tank node gains too little at 12.4 GHz to drive 50 fF. The buffer now has
   two stages on one gate bias of 0.84 of the supply. A 6.9 um first stage,
   neutralized by a 2 fF capacitor from each gate to the other side's drain,
   drives an 18 um second stage through 600 fF. Both tails run in triode at
   the slow corners on purpose, since a tail kept in saturation there leaves
   the pairs too little current. An AC run of the buffer's input at
   12.4 GHz and ss_hot puts 12.7 fF and 6.2 kohm on each tank node instead
   of 13.0 fF and 5.7 kohm, and 13.4 fF instead of 14.2 fF at tt.

Band 0 short at ff_wcs
   With the single-stage buffer, the tuning bench at fast MOS against slow
   passives found no covering band. Band 0 reached 11.682 to 12.397 GHz,
   3 MHz under tuning_high. The two-stage buffer's lighter input raised it
   to 11.703 to 12.424 GHz (make crossings), and band 2 took over from
   band 1 as the covering band at tt.

Buffer bench short of its frequency at ff_wcs
   The buffer bench found its band by ramping the control at a fixed tail
   code of 22. At fast MOS against slow passives the larger swing at that
   code pulled band 0 down to 12.383 GHz, under the 12.4 GHz the bench
   drives at, and the bench gave no value. It now ramps at the least code
   that gives the tank 0.4 V in band 0, the code it measures at.

Second pair in triode at the high supply
   At fast MOS against slow passives, 1.32 V and -20 C, the second tail of
   100 units carried so much current that the second stage's drains sat at
   0.52 V under gates at 1.11 V. The pair ran in triode at the output's
   troughs and the outputs swung 291.65 mV (buffer bench at ff_wcs, make
   crossings). The second tail now has 85 units, which costs the slow
   corners about 1 % of their swing, since their tails run in triode.

Calibration logic and benches
-----------------------------

No reset at time zero
   An input that is low from time zero gives d_cosim no falling edge, so the
   asynchronous reset never fired and the flops stayed unknown until a clock
   edge. Every bench holds rst_n low across at least one rising clock edge.

Default edges of XSPICE devices
   d_cosim and the bridges default to 1 ns delays, which would have moved
   every tail switch late by a tenth of a clock. Every delay and edge is set
   explicitly.

Transient run twice
   A deck with both a .tran line and a run command in its control section
   ran the transient twice in batch mode. The second run of the calibration
   bench lost its co-simulation inputs and doubled the CPU time. Benches with
   a control section name the analysis there alone.

Power measure lost
   The calibration deck computed its power with a .meas param line. ngspice
   evaluated the measures a second time at the end of the batch run, where
   the param line failed, so the power row had no value at every corner. The
   post script now takes the power from the saved supply current, weighted
   by time over the last 30 ns.

Equal times in a calibration waveform
   At ss_hot with the threshold moved by +20 mV, ngspice took steps under
   1e-17 s around a logic event at 185 ns. wrdata prints 11 digits, so three
   rows carried one time, and the post script refused the file as if it had
   been joined from two runs. The reader now keeps the last of rows with
   equal times and still refuses a time that steps back.

done before the final code had settled
   The logic raised done with the margin code, so the tank's swing at done
   was still that of the last trial code, and where the margin step turned
   the DAC's top bit on the oscillation stopped for 10 to 20 ns after done
   (review case B9). The logic now sets the final code with the last bit's
   answer and raises done two cycles later, at 225 ns after en. The
   calibration bench prints the least swing from done to the end of its
   run, taken over windows of a little more than a cycle, since a
   cycle-by-cycle measure reads a stopped spell as one long cycle.

Late start in the second trial at ss_hot
   At ss_hot the tank does not start at code 16 in band 2, the search's
   first trial, and when the second trial steps to 24 it grows from rest and
   does not reach the threshold within the trial's 20 ns. The search then
   read 24 as failing, so both threshold shifts ended at code 26 with
   0.768 V in the CI run of a2775e0, inside the window but not following the
   threshold. The cause was the bench. Its single kick at 36 ns stood in for
   the tank's noise, but noise is there at every trial, and without it the
   simulated tank had to grow from numerical rest. The calibration bench now
   kicks the tank every 5 ns with 0.1 fC, about 0.5 mV on the node's
   0.2 pF. The CI run of 3518230 then ended at ss_hot at code 22 with
   0.614 V for the lower threshold and at code 24 with 0.646 V for the
   upper one.

Kick amplitude never drawn
   The calibration deck meant to draw its kick between 3 and 5 uA from the
   run's seed with 4u + 1u*unif(0, 1). ngspice's unif varies its nominal
   value by a relative amount, so with a nominal of 0 it always gives 0,
   as a one-line ngspice run showed. Every run kicked with 4 uA, the
   earlier CI runs included. The deck now states 4 uA, and the CI run of
   3518230 gave the same figures as before. The command benches
   draw their kicks in Python from the seed.

Swing read before it settled
   The calibration bench stopped 35 ns after done, at 250 ns, and took the
   swing over its last 20 ns. At ff_cold with the threshold 20 mV low the
   search's largest failing trial was code 15, so the tank grew from a
   falling swing at the final code 17 and read 0.470 V while still rising,
   in the CI run of 3518230.
   The model bench's steady run at code 17 settles near 0.62 V from above.
   A swing that rose past 0.8 V after 250 ns would have passed unseen. The
   bench now runs to 410 ns, 400 ns after enable, where the specification's
   window ends. In the CI run that the README names the same case reads
   0.616 V, and the calibrated swings span 0.592 to 0.721 V.

Trial too short near start-up
   A search trial of 10 ns read code 16 as short of the threshold at tt,
   because the tank had not grown from its kick by then. Trials in the
   command benches last 20 ns, as long as the logic's own start-up cycles.

Noise contributions misread
   Writing every noise vector with wrdata gave rows whose columns did not
   match the header, which the reader refused. The noise bench writes an
   ASCII raw file instead and checks that the devices' contributions add up
   to the total.

Model
-----

Swing fitted with a switching pair
   The first model limited the swing by a tanh pair that switches fully at
   large swing, so its swing rose almost linearly with code. The model bench
   at ss_hot missed the transistors by 45 mV. The transistors' swing squared
   rises by the same amount at every code above the start, about
   0.060 V squared a code at tt, as a pair limited by its cubic term gives.
   The model now takes the pair's current as gm A - 3/4 g3 A cubed, and the
   largest swing error of the fit fell to 0.9 mV at ss_hot.

Tank loss fitted from a poor start
   At ss_hot the tank's small-signal conductance with the pair at code 31 is
   only -0.48 mS, so the fit's first guess of the pair put the start code
   near 29 and every swing at zero, and it never moved. The fit now starts
   from a straight line through the swing squared against current, which
   gives the start current and the slope directly.

Control voltage ripple
   vctrl carries the tank's second harmonic through the varactors, about
   50 mV at the node, so reading it at each cycle's middle gave no cycles
   within 20 mV of 0.2 V. The model bench averages vctrl over each cycle.

Varactor well fault too small for a model row
   The first planted fault for a model figure tied the varactors' n-well to
   vdd. In a model bench run at tt it moved the fitted middle of the C-V
   curve from 0.473 to 0.534 V, inside the 0.441 to 0.536 V that the four
   corners span without it, and the model still agreed with the transistors
   within 0.46 %. No row on a model figure could catch it and hold at every
   corner, so the planted fault became a doubled band bit 2 capacitor, which
   the band_step row catches.

Strings in an Icarus case
   Icarus 13 refused a case statement on the parameter names that the
   model reads, with an operand width error at run time. The model's loader
   compares the names in an if chain instead.

Datasheet plot looked for the wrong run folder
   make datasheet-plots ran the calibration bench with thr_offset=0, which
   signoff writes to the folder tt_thr_offset_0.0, not tt, so the target
   failed after a 12-minute run. The Makefile now names that folder.

Benches on the drawn core's extraction
--------------------------------------

The failures below were met while every bench was moved onto the drawn
core's extraction and sized for CI's time.

Trapezoidal integration hid a short band
   Trapezoidal integration turns a resonance by 2 atan(omega h / 2) a step
   instead of omega h, so every transient read the tank's frequency low by
   about (omega h)^2 / 12, 8 MHz at the 1.2 ps mean step of the earlier
   benches. 14 ns steady runs of the extraction at tt read 11.9640 GHz at a
   2 ps maximum step and 11.9699 GHz at 0.5 ps. Divided by the rule's phase
   ratio over each run's own steps, every setting from 0.5 ps to 4 ps gives
   11.9710 to 11.9717 GHz. The measures now correct every frequency this
   way (tests/test_measure.py). With the bias gone, band 4 at ss_hot starts
   at 11.808 GHz, 8 MHz above the range, and band 5 stops at 12.390 GHz at
   its code for the +20 mV shift, so no band covered there on the first
   core. The redesigned core covers there in band 3 from 11.704 GHz.

A top-bit step stops the tank
   Turning the tail DAC's bit 4 on kicks the mirror gate, and the tail node
   fell from 0.68 to 0.42 V within 0.4 ns when the code stepped from 15 to
   16 at vctrl 1.0 V in band 4 at tt. The swing fell to 1 mV and took about
   8 ns to return. A tuning run that ramped up at one code and back down at
   the next, and a model run that stepped from code 15 to 17 between its
   ramps, both lost their oscillation there. The benches now change the
   code only downwards from a start at code 31, and the DAC's switching is
   left to the core's redesign.

Coarse step stopped at code 31
   At 4 ps and reltol 1e-3 the model bench's code-31 swing run at ss_cold
   stopped with "timestep too small" on vdd at 5 ns. That run alone uses the
   configuration's 2 ps and reltol 1e-4.

Detector slower than the swing
   After the code-31 start the detector's hold node decays with a time
   constant of about 2.3 ns, so with 8 ns of dwell the model bench read the
   threshold as 0.571 V against 0.587 V. Its swing runs now dwell 10 ns and
   average the detector over the last nanosecond.

Buffer read while the tank grew
   Near the start code the tank at ss_cold still grew by about 1 mV a ns
   12 ns after the code step, and the buffer read 349.6 mV. The buffer
   bench now measures 18 ns after the step, where it reads 352.4 mV.

Trip samples outran their limit
   At 2 ps and reltol 1e-4 one trip sample at tt spent 761 CPU s on four of
   its trials under load, and the bench's 15 minutes stopped it. At 4 ps and
   reltol 1e-3 a sample takes 6.5 to 8.5 CPU minutes, and each trial's
   detector margin moves by less than 0.5 mV.

Tolerance saves less on the whole circuit
   On the whole circuit a looser tolerance takes about three times as many
   Newton iterations a time point, and the PSP devices' evaluation takes 65
   to 75 % of the time. Over the first 80 ns at tt, 4 ps and reltol 1e-3 took
   343 CPU s against 701 s at 2 ps and reltol 3e-4, half rather than the
   third that the core alone gives, so a calibration run still costs about
   25 CPU minutes.

A coarser step saved nothing
   At a 5 ps maximum step the calibration run at tt took 32.4 CPU minutes
   against 31.7 at 4 ps, with the same final code and done time, the swing
   within 0.7 mV and the power unchanged (`signoff sim` at tt on commit
   5cbf952, both with a logic image from before done moved two cycles
   later). The tolerance, not the step's limit, sets the steps, so the
   benches keep 4 ps.

Extracted DAC fingers raised every transient's cost
   Magic extracts each finger as its own device. Units of three 8 um
   fingers took the core from 219 to 293 devices, and the noise bench's
   trial at code 16 at tt from 90 to 107 CPU seconds. Units of two 12 um
   fingers, with the line's sink and decap in 8 um fingers, bring it to 242
   devices and 98 seconds. The runs shared the machine with other
   simulations, and the redrawn DAC's larger current per code raised the
   trial's swing from 0.559 to 0.596 V, which costs time of its own.

An idle core timed out the offset bench
   The offset bench held the drawn core at rest as the source of the
   mirror master and of the tank nodes' DC. On the extraction each of its
   1.35 us samples took about 3 CPU minutes, and in the CI run of d11891e
   the 30th sample passed its time limit on the loaded machine, so
   comparator_offset gave no value. A copy of the core's mirror master now
   stands in for the core, as in the detector bench, and the lines keep the
   tank nodes at DC. A sample then takes about half a CPU minute, and
   `signoff sim` at tt gave -11.8 and +15.2 mV against -12.0 and +13.6 mV
   from the 29 samples with the core. Each sample draws other mismatch
   values once the core's devices are gone, so only the statistics compare.

Band-bit fault stopped the model bench
   With band bit 2's capacitors doubled, the tank at ss_cold starts at code
   14 instead of 10. The model bench's swing runs at codes 16 and 17 were
   still growing after their dwell and its code-31 run too, which left four
   settled runs, and the bench stopped at its floor of five ("only 4 swing
   runs settled"). signoff counts a stopped bench as no catch, so the fault
   failed in the CI run of d11891e although band_step read 439.5 MHz at tt.
   The swing fit, whose three parameters need four points, now takes four.
   No sign-off corner of the present circuit has fewer than five. The
   patched core's model bench at ss_cold then read band_step 500.4 MHz and
   parameter_drift 214 % (`signoff sim` on a patched copy).

Tail DAC kicked its own mirror gate
   Each DAC bit switches its units' gates from vdd onto the mirror gate,
   which has 2 pF on a 50 uA master. The DAC step bench (benches/dac_step.sp,
   tail held at the oscillating core's voltage, extraction of 0d6c06d) reads
   23 to 28 ns to settle within 1 % after 15 to 16 and 16 to 15, against
   5 ns. On the schematic at ss_hot the current falls to 0.01 mA just after
   15 to 16: bits 0 to 3 turn off through their pull-ups faster than bit 4's
   16 unit gates come down through their 2 um pass gates, and the mirror gate
   rises by 60 mV. Pass gates four times wider alone still take 20 ns. A
   stiff gate, a 50 uA copy into an NMOS mirror that draws 800 uA through a
   diode master of 16 master widths, with the pass gates four times wider,
   settles in 3.2 ns (up) and 2.2 ns (down) at ss_hot on the schematic, but
   the current still dips to 0.12 mA for about 1 ns, so it is not yet shown
   that the tank keeps running. A current-steering DAC (units always on,
   PMOS switches to the tail or to vss) moves no gate charge, but its series
   switch takes 40 mV of the 300 mV the slow corners leave, and the first
   trial (units and master twice as wide, 6 um switches per unit) gave half
   the expected current at ss_hot. Neither is drawn yet.

DAC full scale short at the core's tail voltage
   Held at the tail voltage of the oscillating core (0.755 V at ss_cold) in
   place of vdd - 0.45 V, the DAC bench reads a full scale of 2.493 mA at
   ss_cold against the 2.5 mA floor, and 2.502 mA at ss_hot (extraction of
   0d6c06d, `signoff sim signoff/vco_core.toml dac --samples 0`). Widening
   the units and the master together by 1.5 lowered Vdsat but also the
   current at ss_hot (1.057 against 1.116 mA at code 15 on the schematic with
   the stiff gate), so the fix is still open.

Open-loop stiff gate spread the full scale
   A 50 uA PMOS copy of iref into an NMOS diode, mirrored 1:16 into a
   strong PMOS diode master on the DAC's gate line, settled fast but put
   the full scale at 2.31 mA at ss_hot and 3.12 mA at ff_cold on the
   schematic with the tail at each corner's tail_v (units 10.8 um, NMOS
   2 um / 0.5 um), against 2.5 to 3.1 mA. The copy's drain and the NMOS
   sink's drain sit where the NMOS diode and the supply put them, up to
   0.3 V from the master's, and each copied current moved by 4 to 7 %. Longer
   NMOS devices (1 and 2 um) moved the spread but did not narrow it. A servo
   now sets the line. A replica on the line and a copy of the master compare
   their currents through an NMOS mirror at equal drain voltages, and drive
   the sink's gate, so the line follows the master's current density. The
   line then sits within 1 mV of iref at every corner on the schematic.

Weaker pull-ups did not stop the dip
   With the servoed line and pass devices of 2 to 16 um, the current still
   fell to 0.06 mA for about 0.5 ns after 15 to 16 at ss_hot on the
   schematic, since bits 0 to 3 turn off within 0.2 ns of the code while
   bit 4's gates need about 1 ns to come down. Pull-ups of 0.15 to 0.5 um
   left a dip to 0.3 to 0.6 mA and slowed 16 to 15. Each pull-up's gate now
   falls through its own slow inverter, so an outgoing bit keeps its current
   until the incoming bit is on.

Drawn wiring tripled the switch delay
   The delay inverters' NMOS devices were sized on the schematic at 4 um
   (bits 0 to 3) and 1.5 um (bit 4). On the extraction the pull-up gates'
   wiring made them about three times slower, both bits stayed on together
   for about 2 ns with up to 3.1 mA, and dac_step read 5.17 ns at ss_hot
   after 15 to 16 (`signoff sim -j 2 signoff/vco_core.toml dac_step`). The
   devices are now 2 um and 0.8 um long.

Wide unit fingers lost current in the kit's model
   The first headroom attempt drew each DAC unit as one 16.2 um finger,
   1.5 times the master's width. The kit's PSP model gives one sg13_lv_pmos
   finger less current per um beyond about 14 um, and less current in all
   beyond about 16 um. A DC sweep at ss_hot, 0.6 V of Vsg and 0.25 V of Vsd,
   gave a 0.25 um finger 5.63 uA/um at 10 um, 5.14 at 16.2 um and 2.87 at
   21.5 um, while two fingers of 10.75 um gave 5.62. The wider units so
   gained little headroom, and wider single fingers lost full scale. The
   units are now two 12 um fingers each, where the current per um is 0.4 %
   under a 10 um finger's, and no device of the core has a wider finger.

Tail headroom short at ss_hot
   The plan asks for the DAC units' Vsd to exceed Vdsat by 50 mV at the slow
   corners. With units of one 16.2 um finger the calibration bench read 40
   and 26 mV at ss_hot for the -20 and +20 mV shifts (CI run of 167ae98),
   since the lossier 0.25 um varactors had raised the final codes from the
   first core's 17 to 21 and 23. The note above explains why widening that
   finger gained little. A DC sweep of the DAC alone at ss_hot, with the
   tail at its oscillating voltage, compared the ways out at equal full
   scale. A shorter length lowers Vdsat but loses current to DIBL, which a
   narrower replica must make up, and a wider unit lowers the density. Units
   of 24 um at 0.2 um read 75 and 62 mV there in three 8 um fingers
   (`signoff sim` at ss_hot on commit 65851c7) and 73 and 60 mV in two 12 um
   fingers (CI run of 671a915). At 0.18 um the carry step fell to 0.55 LSB
   in one schematic sample, so the length stays at 0.2 um. The line's master
   grew with the replica to keep its current near 900 uA, since at 144 um
   the servo peaked 2.5 dB at ff_cold on the schematic. The pass devices of
   bits 0 to 3 grew 1.5 times, since at ss_cold the line sits at 0.49 V,
   bit 3's gates took 4 ns to reach it and dac_step_settle read 7.1 ns on
   the schematic.

DAC row's end dummy drawn as a diode
   With two fingers a unit the DAC row holds an even 62 unit fingers, so
   the strip after the last unit is vdd, not tail. The layout script still
   gave every strip past the units tail, so the end dummy ran from vdd to
   tail with its gate on tail, a diode-connected PMOS that LVS found as a
   45th device on the tail net. The strips past the units now take the
   last unit strip's net, so each end dummy shorts itself.
   The first try of the two-finger row also drew bits 3 and 4's pass
   devices in half as many fingers. They were put back while the LVS
   failure above was still unexplained, and fewer pass fingers have not
   been tried again since.

Step bench read its final value high
   The step bench took each step's final current from the difference of the
   integrated current at the last time points before the ends of its 2 ns
   window, so the window could span 2.02 ns of the 20 ps time grid and read
   the mean up to 1 % high. At ss_cold after 15 to 16 it read 1.3312 mA
   against a flat 1.3209 mA, and 5.08 ns of settling where the waveform
   stays within 1 % after 3.78 ns. The bench now takes the mean with meas
   between the exact ends of the window.

Control pin lagged the model's ramps
   With vctrl fed through 500 ohm into a 1 pF shunt at the pin, the pin
   trailed the model bench's 5 ns ramps by about 80 mV and never came
   within 40 mV of 1.0 V before the band switched, so the bench stopped at
   every corner ("0 cycles near 1.0 V"). The benches now feed the pin
   through 100 ohm, which keeps it within 16 mV of those ramps, and the
   shunt still shorts the tank's second harmonic.

Calibration band at ss_hot left too little margin
   On the redesigned core band 4 covers at ss_hot with only 57.9 MHz at its
   low end, while band 3 covers with 94.7 and 144.0 MHz (tuning bench at
   the four corners on commit 27ce531). The band table now gives band 3 at
   ss_hot and band 2 at ff_cold, the bands that cover with the most margin.

make typical stopped in a fresh clone
   The target built the logic image but did not draw the core, so in a
   checkout without build/layout/vco_core.gds the calibration bench, which
   runs the core's extraction, gave no value and make stopped. CI draws the
   core before signoff, so its runs did not show it. make typical, make
   model-parameters and the datasheet's calibration run now draw the core
   first.

Budgets the redesign still misses
---------------------------------

The redesigned core meets every locked row, but two of the plan's budgets
stay unmet. The figures come from the tuning bench in the CI run of 671a915
and, for the crossings, from `make crossings` on commit 421d07a.

Band range at ss_hot and two crossings
   The plan asks for at least 850 MHz in every covering band. Band 3 spans
   829.7 MHz at ss_hot, band 5 841.2 MHz at ss_bcs and band 2 806.4 MHz at
   ff_hot. The varactor mixes and finger counts in the notes above are the
   attempts, eight in all, and none widened the range at ss_hot without
   moving its centre or adding loss.

Tuning gain at the edges of the bank
   The plan asks for a mean of 1.0 to 1.35 GHz/V and a peak of at most
   2.3 GHz/V in every band. Band 0 at ss_cold gives a mean of 1.384 GHz/V
   and band 7 at ff_hot 0.964 GHz/V. Every peak is at most 2.182 GHz/V. The
   locked rows (0.5 to 1.6 GHz/V and 2.5 GHz/V) hold. The spread of range
   between the bank's ends and between corners sets both, as the note on
   the range at a fixed centre explains.

   With one varactor for every band the window cannot hold both ends. At
   each sign-off corner band 0 tunes 1.10 to 1.15 times faster than band 7,
   since a band's gain grows with the cube of its frequency for the same
   varactor swing, and across the corners band 0 spreads by 1.14 times.
   Band 0 at ss_cold against band 7 at ff_hot is 1.44 times, more than the
   1.35 times that the window spans, so scaling the varactors moves one end
   in as the other moves out. Holding both needs a varactor that switches
   with the band bits, which is not built.

Calibration run past its time limit
   In the CI run of 167ae98 the calibration run at tt with the +20 mV shift
   was stopped at the bench's 60-minute limit, while the crossings' tuning
   ran on the same machine, 13 simulations on 8 cores. The redesigned core
   costs 29.7 to 47.7 CPU minutes a run to 290 ns after enable, against 23
   to 31 on the first core, since its extraction is larger and its final
   codes higher. The run now ends 30 ns after done, which that run's
   waveforms show gives the same figures, and the bench has 90 minutes.

One calibration run costs twice the others
   In the CI run of 671a915 the calibration run at tt with the +20 mV shift
   took 62.9 CPU minutes, against 25.2 to 44.7 for the other eight. Its
   waveform holds 6428 time points at 15.000 ns, the first clock edge
   after enable, against 20 at the nominal threshold, and about a fifth more
   points over the whole run. A run of each deck to 14.99 ns
   (ngspice alone, on the CI run's decks) found cmp low and the same 11,300
   iterations in both, so the comparator had decided before the edge. Run
   on to 15.2 ns, the +20 mV deck took 240,216 iterations, so about 229,000
   fell at the edge, and the logic's event nodes show no event between
   10.04 and 15.02 ns. The analog solution stalls at the clock source's
   corner at 15.000 ns, 22 ps before the logic sees the edge. The cause is
   not found. The run ended after 74 minutes on the loaded machine,
   inside the bench's 90, but it makes CI longer than its budget. In the
   CI run of 9b58f14, where each bench took about half its CPU time, it
   took 28.5 CPU minutes against 12.7 to 19.7 for the other eight.

DAC benches held the tail at the first core's voltage
   The tail voltages first written for the DAC benches came from the first
   core's Vsd (0.775 V at ss_hot). The redesigned core holds the tail at
   0.83 V at ss_hot, which left full scale there at 2.529 mA rather than
   2.61 mA. The configuration now takes each corner's tail_v from the
   redesigned core's tuning runs.
