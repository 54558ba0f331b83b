Design notes
============

Each note records a design failure met while building the converter, with its cause and the fix that was kept.

Comparator
----------

Metastable latch at the operating point
   At ff, sample 8 of the mismatch run, the operating point left the NOR set-reset latch balanced near 0.7 V. It snapped before the first clock and the run stopped on a time step too small. The set-reset latch has no preferred state, so the benches set one with ``.nodeset`` or ``.ic`` on ``outp``.

Noise at the limit
   The first cut, an 8/0.5 um input pair with no added drain capacitance, gave 287 uV at slow because the integration window was only 0.155 ns. A 12 um pair with 10 fF of MIM on each drain lengthens the window and gives 206 uV, with the decision time almost unchanged.

Noise deck stalled
   The choke that holds the latch nodes for ``.noise`` stalled the transient at slow when undamped, and at fast with 1 H. A 1 mH choke in series with 1 kOhm runs at every corner, and the noise density stays flat from 100 MHz to 1 GHz, so the estimate is unchanged.

Sampling network and DAC
------------------------

Plain top-plate tie
   An NMOS tie to vcm cannot meet both budgets. At slow it gives 61 kOhm um at 0.5 V, and at fast a longer channel leaks 1.2 to 9 nA/um, so settling and leakage were 3 to 5 times apart. The tie gate is now boosted to about vcm + vdd by a 14 fF capacitor, and a 0.8/0.13 um device meets both.

Booster too strong
   A 25 fF booster put the tie gate at 1.73 V at slow and would have reached about 2.1 V at fast. It was reduced to 14 fF, giving 1.54 V at slow and 1.68 V at fast.

Floating top plates at the operating point
   With the top switch open, the operating point failed and fell back to a transient one that left the top plates at arbitrary levels, pulling vcm by up to 160 mV. The settling bench starts the top plates at vcm with ``.ic``.

Both reference switches on
   A stimulus with ``up`` and ``dn`` of one plate high together drew 25 uW from vref through the bottom switch. The switch has no guard, so the logic must never assert both, and its bench checks this at every edge.

Converter
---------

Reset that never fired
   In the first converter runs ``rst_n`` was held low from time zero. The co-simulated logic resets on the falling edge of ``rst_n``, so its registers kept their initial zeros and the sequencer ran one clock ahead of the bench. The convert bench now gives a power-on reset pulse, high, then low, then released before the first clock edge.

Decision residue picked up the comparator
   Decision 2's residue was first taken as the change of the top-plate difference from the comparison to the end of that cycle. It came out near 1.9 % of the difference at every input, because the comparator's input capacitance changes once it is clocked. The residue is now the movement over the last 10 ns before the comparison, with the comparator still in reset at both points.

Kickback through unequal reference switches
   With the reset fixed, the typical corner converted with a gain error of about 0.8 %, 4.2 LSB at 0.9 of full scale and 3.2 LSB at -0.9. Waveforms of one conversion showed the comparator deciding "below" for inputs 2.2 and 5.7 mV above the trial, each time near full scale. Alone, with ideal sources behind its input capacitors, the comparator decided every input down to 1 mV correctly in either history. A 0.2 ns maximum step and a tenfold reltol gave the same wrong decisions, and so did 40 and 100 pF of reference decoupling. The cause is the comparator's common-mode kickback, about 8.5 mV on each top plate, which flows through the bottom-plate switches. Near full scale one side's plates sit on vref through PMOS switches of 5.3 kOhm a unit and the other side's on vss through NMOS switches of 2.3 kOhm, so the two top plates moved differently during the integration window, by an amount that grows with the code. The reference PMOS is now 1.1 um a unit, matching the NMOS, and the same conversion then made no wrong decision.

Operating point of the converter (open)
   The convert bench's operating point converges only through ngspice's transient fallback, which signoff reports as a note. Node sets on the top plates and the comparator outputs did not change this, and neither did driving undefined logic lines to 0 V instead of vdd/2, so the cause is not known yet. The bench measures the second conversion, after a reset pulse and a full first conversion, so the start-up state does not reach the measured code.

Logic
-----

Correction too large
   Summing all 23 weight products of a half at once synthesised to 23,260 cells once the weights were live registers. The sum is now serial, two units a clock from the end of cycle 8 and each LSB capacitor after its own decision, finishing at the end of cycle 15.

Wide ports through vlnggen
   vlnggen's shim does not build ports wider than 64 bits, and it misreads bits above 31. ``sar_cosim`` therefore splits its 241 output lines into eight words of at most 32 bits, most significant first.

One bridge for every line
   A single ``dac_bridge`` of all 241 output lines crashed ngspice in ``.meas``. The top level uses one bridge for each field of at most 24 lines.

Pointer seed
   Seed 1 for half A missed four pointer values in the first 64 conversions. The seeds were chosen against a Python model of the same generators.

Reset with no edge
   With ``rst_n`` low from time zero and no edge, the registers stayed unknown in Icarus. The reset bench drives ``rst_n`` high and then low.
