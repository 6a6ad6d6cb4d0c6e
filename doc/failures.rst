.. ------------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=======================
ILIVET design failures
=======================

Each entry is a failure that a simulation showed during design, with its cause and the fix that was
made. Entries are grouped by block and kept in the order they were met.

1. Sensing stage
================

1.1 Positive-feedback pair short of gain
----------------------------------------

The planned stage, with pair A as a diode on VA through N3 and pair B stealing current from VA with
its gate on N3's source, reached only 1.3 V/V of dVA/dVth at tt and 1.04 to 1.14 V/V at slow. Pair B's
share of the current depends exponentially on the pair against the long devices, so it moved about
40 times over corners and ±30 mV. At fast, N3 left saturation and the loop gain changed sign. No
sizing held 1.5 to 2 V/V with the loop gain below 0.8 over the pair's ±62 mV corner shift. The pair
was restacked: pair B is a diode from VA, and pair A's gate is lifted by a long diode NL, so the two
threshold drops add and dVA/dVth is about 1 + nB/nL, 1.95 V/V at every corner.

1.2 N3 in triode at fast, -30 mV
--------------------------------

Shrinking NL to gain phase margin lowered VA by 20 mV and pushed N3 into triode at fast, -30 mV. NL
was restored, and the generator's NC2 was widened to 20/2, which lowers N3's source by 40 mV.

2. Generator
============

2.1 Slow settling from gate load
--------------------------------

The generator took 830 ns to settle within 1 % because about 1.5 pF of gate sat on its core node. N1,
N2 and the start-up detector were shortened to L = 1 µm, which gave 417 ns.

2.2 Model check on a long narrow pfet at ss
-------------------------------------------

The slow deck stopped with a fatal model check (negative Pclm) on a 0.42/20 pfet, the start-up
pull-up, in the ss bin. The device was made 0.42/15.

3. Follower
===========

3.1 PSENSE clipped at slow, +30 mV
----------------------------------

PSENSE clipped at 0.06 V and the worse secant fell to 0.8 V/V, because PL's drop plus the pair's
corner shift exceeded the 1.62 V supply. PL was widened to 200/1, the resistor pair was retuned by
sweep to 115 µm over 55 µm, and the output sink was widened, which gave 3.39 V/V.

4. Conversion logic
===================

4.1 Double clocking through the ADC bridge
------------------------------------------

The ADC bridge reports a level between its thresholds as unknown, and Icarus takes both 0 to x and
x to 1 as rising edges. CLK and CK4 were counted twice whenever a time point fell between 40 % and
60 % of the supply, and a conversion of a 62.5 MHz clock ended at 11.85 µs with 1135 counts instead
of 1250. Every input bit of the co-simulation top now keeps its last known level, as a Schmitt
input would.

4.2 A missing compiled logic hangs ngspice
------------------------------------------

Where the compiled logic is missing, ngspice waits instead of stopping. The tests run it with a time
limit, and the benches check for the file before they start a conversion.

5. Benches
==========

5.1 Ringing supply currents under trapezoidal integration
---------------------------------------------------------

A kit buffer whose input stepped once drew about ±1 µA from its input and supply for tens of
microseconds in a transient with 2 ns steps, and the start-up bench read 99 µs of settling for a
generator that had settled in 0.44 µs. Node voltages were right, but the device currents rang
between time points under trapezoidal integration, and a run with 0.2 ns steps changed their
values. Every transient bench now uses Gear integration, under which the same buffer draws 7 pA.
