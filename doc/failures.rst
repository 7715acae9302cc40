Design failures
===============

Each failure met while the first cut was designed, with its cause and fix.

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

The failures below come from exploratory runs of a redesign with rfmode=1 on
every device of the tank's path. Its netlists have not replaced the first cut.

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
   of parallel loss from each tank node, more than any other load. A 12 um
   pair takes 18 fF and about 2 kohm.

Band centre too low
   With a 20 um pair, 16 um buffer pair and the first cut's band switches,
   band 0 covered 12.53 to 11.69 GHz at tt and band 3 stopped at 12.21 GHz.
   A 16 um pair, a 12 um buffer pair and band switches at 60 % (6, 12 and
   24 um) freed about 15 fF, and band 4 then covered at tt.

Start code near the top of the DAC
   With 60 uA units the real tank started near code 22 and cleared 0.5 V
   only near code 28 at tt. Units of 90 uA (5.4 um / 0.25 um) bring the trip
   near code 19.

Peak Kvco at small swing
   With both varactor halves' gates on the tank, the peak Kvco is 2.1 to
   2.4 GHz/V at the calibrated swing but 3.7 to 4.3 GHz/V at code 16, where
   the swing is too small to smooth the C-V curve.

Tank wiring far above its estimate
   The drawn redesign extracts about 60 fF of wiring on each tank node,
   against the first cut's 8 fF estimate. About 30 fF of it lies between
   the gate and the well contacts inside the kit's varactor cells (12.5 fF
   for one bare 20-finger cell), 13.5 fF goes to the tail node and 10 fF to
   vss. At 200 fF of tank capacitance that lowers every band by about
   1 GHz, so the redesign must give that capacitance back before it lands.

Sign-off too slow with the non-quasi-static model
   A 52 ns tuning ramp took 383 CPU seconds with rfmode=1 (7.4 s a
   nanosecond). A looser reltol of 1e-3 halved it but moved the band edges
   by 55 MHz, and a maximum step of 4 ps instead of 2 ps saved only 7 %. A
   whole-circuit calibration run at tt did not reach 460 ns within the
   bench's 25 minutes. At the tuning ramp's rate the present benches need
   about 1,100 CPU minutes.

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
   by time over the last 40 ns.

Trial too short near start-up
   A search trial of 10 ns read code 16 as short of the threshold at tt,
   because the tank had not grown from its kick by then. Trials in the
   command benches last 20 ns, as long as the logic's own start-up cycles.

Noise contributions misread
   Writing every noise vector with wrdata gave rows whose columns did not
   match the header, which the reader refused. The noise bench writes an
   ASCII raw file instead and checks that the devices' contributions add up
   to the total.
