Design failures
===============

Each failure met while the first cut was designed, with its cause and fix.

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

Trial too short near start-up
   A search trial of 10 ns read code 16 as short of the threshold at tt,
   because the tank had not grown from its kick by then. Trials in the
   command benches last 20 ns, as long as the logic's own start-up cycles.

Noise contributions misread
   Writing every noise vector with wrdata gave rows whose columns did not
   match the header, which the reader refused. The noise bench writes an
   ASCII raw file instead and checks that the devices' contributions add up
   to the total.
