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

1.3 Phase margin of the regulation loop at slow
-----------------------------------------------

The loops bench gave 57.5° of phase margin at slow, +30 mV, against the row's 60°, with a second pole
near the lifted gate GA. A MOS capacitor of about 130 fF on VA made VA the dominant node, and the
margin at slow became 69.6° at every offset.

1.4 Sink in triode and an uneven pair split
-------------------------------------------

NS, the sink under pair B and NL, had only S1 across it, 62 to 177 mV over tt, slow and fast and
±30 mV, because S1 is pair A's gate drop less NL's. Its saturation margin was -8.6 mV at fast,
-30 mV and -24.4 mV at sf, -30 mV. Pair B's current is NS's less NL's, so each percent that NS copied
low took two from pair B, and the ``shift`` bench gave pair A's current over pair B's as 1.43, 1.36 and
1.68 at tt, slow and fast at 0 mV, and 2.68 at sf. Runs of the generator and this stage alone at five
corners and ±30 mV showed two causes. NS was near triode where S1 was low, and even with 100 mV of
margin it copied NB 8 % low, because NB's drain sat at its gate, 0.45 V above S1 at tt. Longer units
cut the second error only in part (5 % at L = 4 µm, with more saturation voltage). NL became lvt
devices, which drop about 0.16 V less than the 10/2 nfet_01v8 did and lift S1 with them, and NB's
drain is now held near S1 by a lvt diode NX in series, so NS and NB see alike drain voltages. VA rises
by about 0.19 V with S1.

1.5 Slow settling of the drain-matched sink
-------------------------------------------

The first sizing of 1.4 used 4/4 units for NB and NS and six 10/1 lvt units for NX, which put about
110 µm² of gate on NB. In a transient of the generator and this stage from EN at slow, VA took 0.84 to
0.91 µs to settle within 2 mV, against 0.27 µs with the first cut. With 2/4 units and two NX units VA
settles in 0.12 to 0.25 µs at all five corners, and the split stays within 0.909 to 1.032 on the
schematic. Eight NL units instead of four keep NS's margin at 106.6 mV at fast, -30 mV with the
smaller units, whose saturation voltage is higher.

1.6 Level shift and drain match without lvt devices
---------------------------------------------------

The specification allows no lvt device outside the pair, and NL and NX were lvt (1.4). Each attempt
below was run on operating points of the generator and this stage, and then on the ``shift`` and
``loops`` benches with the stage extracted. NL as 32 nfet_01v8 10/1 units and NX as 8 such diodes
gave a split of 0.886 to 1.080 and NS 34 mV of margin, but 320 µm² of gate on GA and 80 µm² on NB
took VA 1.33, 1.81 and 0.90 µs to settle at tt, slow and fast. Twenty-four sizings with NL as 12 or
16 10/0.5 units and NX as a diode of 2 to 8 units kept the split's spread 0.21 to 0.30 wide (best
0.850 to 1.058), because S1 spans about 180 mV over the corners and a diode NX holds NBD fixed. NL
and NX with their bodies on S1, which needs a deep n-well, raised VA by about 40 mV but still spread
the split 0.78 to 1.07. With NX's gate on GA, NBD follows S1 and the split held 0.97 to 1.01, but
with as many NX as NL units the sink had a second operating point (NB near VDD, S1 at VSS), and VA's
settling swung between 0.2 and 1.25 µs with NB's unit size, because NB and GA race at wake. Doubling
the pair's current left VA 57 mV low instead of 122 mV, but the loop kept only 57.6 to 59.6 degrees
of margin against the row's 60. The stage now has five NL and six NX 10/0.5 units, NX's gate on GA,
NB and NS of 7/2 units and a 4/8 CC: the split is 0.976 to 1.049 at the five corners, NBD sits about
5 mV above S1 (5.3 ± 1.8 mV over 40 mismatch draws), VA settles within 0.28 µs of EN, and VA is
about 122 mV lower than with the lvt devices. NS keeps only 20 mV of margin at sf, -30 mV, where NB
copies at its drain voltage.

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

2.3 Late kick release with the drawn generator
----------------------------------------------

KICK was pulled up from VSS by a 0.42/15 pfet gated by ENB. At EN, the pull-up's channel charge and
ENB's wiring pulled KICK to -0.22 V, it reached 0.74 V only 300 ns after EN at slow, and the kick let
go about 0.55 µs after EN. In a transient of the extracted generator, sensing stage and follower with
no floor on VBP, VBP was within 1 mV at 1.09 µs and PSENSE within 2 mV at 1.04 to 1.12 µs at slow.
The cell's wiring scaled to 40 % still gave 0.79 µs and the schematic 0.58 µs, so the layout alone was
not the cause. KICK now rests at VDD, and the kick's source is switched by EN.

2.4 Slow tail of the self-bias loop
-----------------------------------

After the kick let go, the loop settled with a time constant of 107 ns on the schematic and 152 ns
extracted at slow (133 and 116 ns extracted at tt and fast), from two comparable poles with a loop
gain of 0.42. VBP had seven units of 35 fF against P1's 6.2 µS, and VN about 205 fF against N1's
8.8 µS. Two, three and four parallel cores gave 71, 59 and 53 ns on the schematic at slow. Three
cores with a single detector unit never let the kick go at slow, with VBP at 0.5114 V against
0.5181 V and a tail of 210 ns. Three cores with the old kick gave VBP within 1 mV at 0.42 µs. With the
kick resting at VDD, kicks of 0.42/8, 0.42/4 and 0.42/2 gave 0.38, 0.31 and 0.28 µs. Three cores, four
detector units and a 0.42/2 kick were adopted.

2.5 Wake at fast, -30 mV set by the follower
--------------------------------------------

With the new generator, the generator and VA settle by 0.27 µs at fast, -30 mV, yet PSENSE reaches
2 mV of its final value only at 1.065 µs. This is the follower's PD node, ten 20/1 PL units on about
270 nA, as in 3.8. The follower was not changed, and the ``wake`` bench gives 0.959 µs there with the
seven-stage VCO.

3. Follower
===========

3.1 PSENSE clipped at slow, +30 mV
----------------------------------

PSENSE clipped at 0.06 V and the worse secant fell to 0.8 V/V, because PL's drop plus the pair's
corner shift exceeded the 1.62 V supply. PL was widened to 200/1, the resistor pair was retuned by
sweep to 115 µm over 55 µm, and the output sink was widened, which gave 3.39 V/V.

3.2 Redesign for the supply share, the sink's margin and matching
-----------------------------------------------------------------

A redesign of the follower was made against the current-fed VCO to bring the chain's supply share
under 3 mV, the output sink's margin at slow, +30 mV over 100 mV and the follower's mismatch share
down. Its faults are in sections 3.3 to 3.8. It met its goals on operating points, but it settled
too late at its lowest currents (section 3.8) and wake missed 1 µs at every corner, so it was not
adopted. The first cut's follower was drawn instead, with its ratios rebuilt from units (section 3.9).

3.3 Large fold mirrors never settled
-----------------------------------

A version with PM units of 4/4, twelve 8/4 NM units and five 20/1 PL units at about 0.4 µA in NF
met the sensitivity on operating points of the schematic core (3.51, 3.38 and 3.40 V/V at tt, slow
and fast), but on the ``shift`` bench PSENSE was still at VDD 1.5 µs after EN and the sensitivity
read 0.26 V/V at tt. FD and FN were charged by 0.3 to 0.6 µA into several hundred µm² of gate. The
fold is back on single 8/1 units, PM at 1:1 and NM at 1:2, so FN follows VA within about 0.2 µs.

3.4 No room between the sink's margin and the lowest frequency
---------------------------------------------------------------

Operating points of the schematic core were fitted so that PSENSE stays 0.155 V above VSS at slow,
+30 mV (100 mV of saturation margin for the sink) and VDD - PSENSE stays at 0.75 to 0.78 V at fast,
-30 mV (fmin). With the first cut's topology every such fit left the lower secant at fast near
1.5 V/V and the sensitivity at 3.07 to 3.13 V/V there, because NF's exponential compresses the gain
at the fast corner's low current. Lowering PL's density raised it to 3.43 V/V only with 800 µm of
PL width, which would not settle in the wake time. A resistor from VDD into a tap of RS now lifts
NF's source by about 50 mV, so RL can run a larger ratio without raising VDD - PSENSE at fast, and NF
is four 0.42/2 units, whose corner shift of ±25 mV against ±18 mV for a 2/4 device takes part of
the pair's shift off the span. The operating points give 3.95, 3.85 and 3.37 V/V.

3.5 Sink output conductance against the supply
----------------------------------------------

With unit mirrors and no correction, the chain's share of the supply drift was 7.3, 12.0 and 4.9 mV
on operating points of the schematic core. At tt the sink's current rose 5.7 % over 1.62 to 1.98 V
against 3.1 % in its diode, because PSENSE follows VDD. Longer sink units (8/4 and 8/8) cut this by a
third to two fifths and slowed FN. The tap resistor of 3.4 is sized to cancel it at tt, and gives
0.70, 3.68 and 2.69 mV on the same operating points.

3.6 Correction current with EN low
----------------------------------

The first correction resistor went straight to VDD, and a transient with EN low held FS at 49 mV,
so about 3.5 µA flowed against the idle row. A 4/1 pfet on ENB now switches it.

3.7 Long taps for the load row
------------------------------

Magic reported LU.3 ten times on the first drawing, because the top of each 20 µm PL unit was more
than 15 µm from the row's n-taps. The taps of that row are now drawn over the full device height.

3.8 Late settling at low current
--------------------------------

At fast, -30 mV NF carries 116 nA and PL 269 nA, so PSENSE falls from VDD slowly. On the ``shift``
bench with the schematic follower PSENSE averaged 1.392 V in the 1.0 to 1.5 µs
window against 1.223 V at the operating point, so that bench read 3.82 V/V and 122.6 MHz at fast
from a point that had not settled. The operating points give 3.37 V/V there.

The extracted follower settles later still. Each inner net of the resistors first had a met2 track
across the cell, about 36 fF a net, and these nets are now strapped on met1 between neighbouring
pieces. With that layout the ``wake`` bench gave 1.20, 1.09 and 1.48 µs at tt, slow and fast, and on
the ``shift`` bench PSENSE at -30 mV averaged 1.142 V at tt and 1.817 V at fast against 0.826 V and
1.223 V at the operating points. A transient of the core at tt, -30 mV outside signoff showed FN
reaching its level about 0.2 µs later than with the schematic follower. The ``mismatch`` bench stops
on its own check, because the nominal transient's PSENSE (0.7288 V at tt) is 21 mV from the operating
point. A pfet on ENB kicking PD down at wake brought PSENSE at fast, -30 mV from 1.572 V to 1.297 V at
1.0 µs in a transient of the schematic core, short of settled, and was not adopted.

A ``wake`` transient of the core at fast and 0 mV with the drawn redesign, with the follower's nodes
saved, showed VA settled 0.3 µs after EN and FN at its level by 0.7 µs. PSENSE and PD then fell from
1.95 V to 1.23 V between 0.6 and 1.35 µs, slewed by the sink's current of a few hundred nA into PD's
load. The fix needs a higher current density in the sink and in PL, which moves the temperature and
supply balance that the redesign was fitted for, so the redesign was set aside.

3.9 Wake of the drawn first-cut follower
----------------------------------------

The first cut's follower was drawn with NM2 as two 8/1 units and PL as ten 20/1 units, and its
resistors in pieces. On the ``wake`` bench with the extracted follower it took 1.055 µs at fast
against 0.758 µs with the same follower as a schematic, and 1.089 against 1.080 µs at slow. A
transient of the core at fast with the follower's nodes saved showed FN pulled 0.25 V below VSS as
EN rose, because ENB's track ran beside FN's with 24 fF between them, and FN then reached its level
0.2 µs late, so PSENSE began to slew late. Reordering the row moved ENB's tracks off FN's (1.069 µs,
FD's track now beside FN's with 24 fF), and a 4/4 nfet capacitor from EN onto FN lifted FN at wake
(1.029 µs). A 5/4 nfet capacitor from ENB onto PD moved PD only 0.24 V at wake and gave 1.039 µs,
so it was removed. An 8/4 capacitor onto FN lifts FN above its level at wake, so the sink pulls
PSENSE down before VA has settled, and gave 0.835, 1.094 and 0.894 µs at tt, slow and fast. An 8/8
one gave 0.927, 1.095 and 0.621 µs, overshooting at tt. The cell was then compacted, with two
resistor pieces a row and the ten PL units in one row, which took its area from 10005 to 4334 µm²
and its wiring from 495 to 356 fF. With the 8/4 capacitor wake then took 0.914, 1.092 and 0.658 µs,
with 6/4 0.907, 1.088 and 0.749 µs, and with 4/4 0.908, 1.090 and 0.827 µs. The 8/4 capacitor is
kept, and wake stays listed at slow, where the generator's own start sets the time.

3.10 Follower input range after the sensing stage's level shift
-----------------------------------------------------------------

The sensing stage's lvt level shift (1.4) raised VA by about 0.19 V, to 0.894, 0.953 and 1.013 V at
tt, -30, 0 and +30 mV, 1.022 to 1.142 V at slow and 0.704 to 0.822 V at sf, and the follower was not
re-centred with it. The clean-clone CI run of commit 3c83aac on a two-core machine then gave a
sensitivity of 0.229 V/V and a slope of 0.032 %/mV at slow, a supply drift of 1181 mV and a
temperature drift of 353 mV there: NF's 2/4 thin-oxide device took the whole rise as current, and
PSENSE clipped at VSS. The follower's input device is now a thick-oxide nfet_g5v0d10v5 of 8/4,
whose gate drop of 0.88 V at 0.87 µA (tt, 0 mV, an operating point of the schematic chain) takes up
the rise, with RS at 77.75 µm and RL at 157.35 µm to re-centre PSENSE against the converter. On the
``shift`` bench of commit 47ecdaf with the sensing stage and follower extracted, PSENSE spans 0.766
to 0.529 V at tt, 0.373 to 0.139 V at slow and 1.102 to 0.887 V at fast over -30 to +30 mV, with a
sensitivity of 3.86, 3.70 and 3.43 V/V.

3.11 Thin-oxide input devices for the raised VA
-----------------------------------------------

Four thin-oxide alternatives to 3.10 were run as operating points of the schematic chain at five
corners and ±30 mV, with the ring's frequency from the ``shift`` bench where they came close. A
thin nfet_01v8 NF in strong inversion (0.42/4 to 0.42/16) kept the old temperature balance (PSENSE
rose 158 mV over 0 to 70 °C at tt), but its 1/gm took the gain: sensitivity 1.9 to 2.8 V/V. An lvt
diode in NF's source shifted the level by 0.34 V too much. A thin NF fed a PTAT current from VBP
into its source needed VBP as a new follower port, over-compensated temperature (PSENSE +207 mV over
0 to 70 °C), left PSENSE near 0.07 V at slow, +30 mV, and gave at most 3.0 V/V at sf. A thick and an
injected thin device in parallel, 75 sizings drawn at random, reached at best 2.2 V/V as the least
sensitivity over the corners. None was adopted.

3.12 Temperature drift of the thick-oxide input
-----------------------------------------------

With the follower of 3.10 the ``temp`` bench reads 33.0, 29.4 and 44.5 mV at tt, slow and fast
(worst of -30, 0 and +30 mV; the full five-point sweeps of commit 47ecdaf with the sensing stage and
follower extracted), against 20 mV. The reading rises with temperature at every offset and corner.
The thick device's gate drop falls about 1.1 mV/K, against about 0.4 mV/K for the thin one, so
PSENSE rises only 35 mV over 0 to 70 °C at tt where the old follower's rose 151 mV, and the VCO's
converter was balanced against the old rise. Three trials on the VCO's converter were run on the
schematic chain at tt, slow and fast. Five 0.5/2 pfet_01v8_lvt units in place of the 10/1 pfets
(gate drop falling 0.52 against 1.60 mV/K) gave 27.7, 28.0 and 36.3 mV with the bench's five
temperatures. With only 0 and 70 °C at each offset, n-diffusion degeneration (res_generic_nd__hv,
+1.4e-3/K) in place of the 80 µm poly resistors gave 30.3, 24.9 and 44.1 mV, and both changes
together 25.8, 23.0 and 36.7 mV.
Thick devices at higher current density (2/4, 1/4, 0.5/4) moved PSENSE 55 to 109 mV over the range
but put its level too high at slow. None was adopted; ``temp_drift`` is listed as pending with these
attempts.

3.13 Sensitivity at sf against headroom at slow
-----------------------------------------------

At sf the pair's threshold is lowest and VA sits at 0.704 to 0.822 V, where NF carries least and its
exponential compresses the gain: the ``shift`` bench of ``signoff/ilivet_skew.toml`` gives 2.77 V/V,
against 3 V/V. Scaling RS and RL together raises NF's share of the degeneration: at 1.5 times
(RS 117 µm, RL 236 µm) sf gave 2.98 V/V and PSENSE at slow, +30 mV fell to 0.113 V, at 2 times sf
gave 3.14 V/V and PSENSE fell to 0.096 V, below the 0.104 V at which the old follower's output
sink left saturation and gave 14.3 mV of supply drift (design review, section 9, E1). A wider PL
raises PSENSE about 35 mV for each doubling, and with it the level at fast, -30 mV, where the
converter is nearly off. The follower keeps 1 times; ``skew_sensitivity`` and the sink's headroom at
slow, +30 mV (36 mV against 100 mV) are listed as pending.

3.14 Wake of the thick-oxide follower
-------------------------------------

With the follower of 3.10 (PM and NM of 4/4 units, PL ten 20/1 units, drawn and extracted) the
``wake`` bench gave 1.075 µs at slow and 1.20 µs at fast, both at -30 mV, and at tt the frequency had
not settled within 1 % by the end of the run. A transient of the core at tt, -30 mV with the
follower's nodes saved (with the 8/1 mirrors below) showed VA settled by 0.2 µs, FD and FN at their
levels by 0.4 µs, and PSENSE and PD then slewing down about 0.16 V each 0.1 µs from 0.3 to 0.9 µs:
the sink's 1.15 µA into the load's gate area. Each variant was drawn and run on ``wake`` at tt,
slow and fast (worst of -30, 0 and +30 mV): PM and NM back to 8/1 units gave 1.043, 0.915 and
0.913 µs; the 4/4 units with a 16/4 kick capacitor CK in place of the 8/4 gave 1.109, 1.049 and
0.938 µs; PL as ten 10/0.5 units, the same W/L with a quarter of the gate area, gave 0.979, 0.864
and 0.861 µs with the 4/4 mirrors and 0.747, 0.706 and 0.613 µs with the 8/1 mirrors. The last was
adopted, keeping the most margin on the binding row at the cost of the mirrors' matching
(section 5.3 of the datasheet). PL's shorter channel lifts PSENSE about 35 mV at every corner.

3.15 Late wake at cold, low-VA corners
--------------------------------------

At ff, 1.62 V, 0 °C and -30 mV the ``wake`` bench of ``signoff/ilivet_wake.toml`` gave 1.462 µs
(0.937 and 0.682 µs at 0 and +30 mV), with the generator, the sensing stage and the follower of
commit 8890bd8 extracted. The locked corners run ff at 70 °C only, so no bench had run it cold. A
transient of that core with the follower's nodes saved showed VA settled by 0.2 µs, while FD, which
EN had lifted to 1.79 V, slewed down on NF's 0.23 µA (1.67 V at 0.1 µs, 1.06 V at 0.3 µs, 0.66 V at
0.5 µs). Until FD was down PM2 gave FN nothing, FN sat at 0.36 to 0.40 V against its 0.497 V, the
sink carried a few percent of its current, and PSENSE was still at 1.57 V 0.5 µs after EN. Three
fixes were run on that netlist, each added to it without wiring of its own. Nfet capacitors from ENB onto FD (5/5) and PD (two 6/7) took PD to
1.01 V by 0.1 µs, but ENB fell more slowly with their load, its switch held FN low through the EN
edge, and FN sat at 0.22 V (1.49 µs). A kick on FD released when a PL unit's current exceeded a copy
of the sink's never released, because the kick raised the sink and its copy together and PSENSE sat
at 0.02 V. A kick on FD released once a PL unit has charged KB, and latched there, gave 0.46 µs, and
0.41 µs with EN's kick capacitor on FN removed. It was adopted and drawn: the ``wake`` bench then
gave 0.599, 0.502 and 0.668 µs at ff 1.62 V, ff 1.98 V and tt 1.62 V, all at 0 °C, and 0.575, 0.659
and 0.480 µs at tt, slow and fast (commit df8e0aa). With the thin-oxide follower of section 3.16 and
its drawn kick, the wake is 0.556 to 0.682 µs at every supply and temperature crossing of tt, ss and
ff, the worst at -30 mV each time (commit 8ee6f80; datasheet, section 5.1).

3.16 Thin-oxide input
---------------------

The specification allows no thick-oxide device outside the pair, and NF was a thick nfet_g5v0d10v5
(3.10). Every attempt below used nfet_01v8 inputs at L of 4 µm or more and was sized on operating
points of the schematic chain at tt, slow, fast, sf and fs and -30, 0 and +30 mV, then run on the
``shift``, ``temp`` and ``supply`` benches with every block as a schematic. With the lvt sensing
stage's VA of 0.89 to 1.20 V, a thin input in strong inversion (one to four 0.42/4 to 0.42/24 units,
RS of 0.5 to 160 µm, RL of 120 to 400 µm, PL of 10 to 40 units, fold ratio 2 to 4) gave at best 2.85
V/V as the least sensitivity of tt, slow and fast in 240 random sizings that kept the sink 80 mV of
margin at slow, +30 mV. An input stacked on a weak-inversion diode took up VA's level but compressed
the gain at sf (1.43 V/V) and let PSENSE fall 124 mV over 0 to 70 °C at tt, where the thick input's
rose 40 mV. Both in parallel reached 3.67, 3.26 and 3.60 V/V, but the stack's input sat in triode at
slow, +30 mV, and the supply drift there was 26.7 mV. The sensing stage without lvt devices (1.6)
lowered VA by about 122 mV, and the strong-inversion input then fitted. Four 0.42/12 units with RS
of 120 µm, RL of 184 µm, twenty PL units and a fold of three 8/1 units gave 3.65, 3.38 and 3.43 V/V,
3.06 V/V at sf, and a temperature drift of 9.1, 2.6 and 21.8 mV at tt, slow and fast, but 13.2 mV of
supply drift at slow, +30 mV, where a sink unit's current rose 9.5 % with VDD through its drain
conductance while PSENSE sat at 0.14 V. Sink units of 8/4 brought the supply drift to 6.3 mV at slow
with forty PL units, but the higher PSENSE at fast left the converter near its threshold there and
the temperature drift rose to 30.2 mV at fast; with twenty PL units and RL of 175 and 184 µm the
supply drift was 7.1 and 9.1 mV and the temperature drift 25.6 and 23.0 mV at fast. RL of 180 µm was
drawn.

The first drawing, with 8/4 fold units, one detector unit and a 0.42/8 kick, woke in 1.05, 1.45 and
1.22 µs at tt, slow and fast. A transient of that core at slow, -30 mV showed PSENSE's and PD's
tracks, beside KB's, pull KB 0.3 V below VSS as they fell, and one detector unit, a twentieth of
PL's current, released the kick only 1.0 µs after EN, while the fold units put about 1 pF on FN.
KB's devices moved to rows of their own (19 fF to PSENSE and PD became 5 fF to PD), with two
detector units wake at slow, -30 mV was 0.94 µs, with four and a 0.42/4 kick 0.77 µs, and with 4/4
fold units 0.66 µs (those sizes altered in the extracted netlist); the last was drawn (commit
f2f8289). Its follower's share of the mismatch spread was 5.40 mV σ in the ``mismatch`` bench's 30
draws at tt, set by the 8/1 fold mirror: 20 draws of the follower alone gave 3.28 mV with 8/2 mirror
units against 5.39 mV in 30 with 8/1, and the 8/2 units were drawn (commit 8ee6f80).

4. VCO and prescaler
====================

4.1 Prescaler race at slow, 820 MHz
-----------------------------------

The first prescaler used transmission-gate latches and stuck at slow, 820 MHz, because the skew of one
inverter between CLOCK and CLOCKB let both latches conduct and race the toggle loop. Clocked-inverter
latches, with the master 1.25 times larger, pass nothing while the clocks overlap.

4.2 Slow start of PBIAS
-----------------------

The VCO took 57 ns to start at tt, because about 0.5 pF of starve gates hung on a PBIAS diode half a
stage device in size, with a time constant near 20 ns. P2 was made one stage device and N2 five times
N1, which gave 29 ns.

4.3 Floor current in a positive loop
------------------------------------

A floor current from a pfet gated by PBIAS followed the converter's own current, and the slope reached
3.4 /V at the low end of the window. A plain kit resistor now sets the floor.

4.4 Converter pfet too far from the follower's density
------------------------------------------------------

An 8 µm converter pfet ran at about 1.0 V of VSG and would have been off at fast. At 20/1 it runs close
to the current density of the follower's load, so their drops track, and its input load is about
20 fF.

4.5 Ring frequency rises with the supply
----------------------------------------

With fixed biases the ring's frequency rises about 14 % over 1.62 to 1.98 V at 250 MHz, and the
floor resistor and the mirrors' output conductance add about 8 %, 21.7 % in all at a fixed VDD -
PSENSE of 1.2 V against the 3 % target. The pull-up side is barely starved, because the starve pfet
must be 6 µm wide for headroom at 1.62 V. The current-fed ring of 4.9 fixed it.

4.6 Slope at slow
-----------------

At slow the pair's +62 mV corner shift puts VDD - PSENSE at 1.30 to 1.52 V, where the ss ring is near
its speed limit (about 350 MHz with unlimited current), and the slope falls to about 0.22 to 0.27 %/mV
against the row's 0.3 %/mV. The current-fed ring of 4.9, which has no speed limit of its own below
the converter's headroom, fixed it.

4.7 Current-fed ring with a falling count, second attempt
---------------------------------------------------------

The second attempt at 4.5 and 4.6 fed the ring as a whole into its own rail VR, with the ring's pfets
in a well on VR, a level shifter to CKV and a floor of six generator units, and let the count fall
with threshold. The follower subtracted NF's current from eight generator units into an 8/1 nfet
diode and 240 µm of res_high_po, and the converter nfet MN (two 8/1 units, 120 µm) fed a 16/4 pfet
mirror into VR. On the ``shift`` bench the slope was 0.34 %/mV at tt, 0.63 %/mV at slow and
0.15 %/mV at fast, the sensitivity 3.49, 4.03 and 3.01 V/V, and fmin 177, 102 and 285 MHz. MN left
saturation at tt and fast, -30 mV (margins of -37 and -91 mV), because the pfet mirror's diode needs
about 1.2 V of VSG at a few µA, so PSENSE at the -30 mV end was above MN's drain less a threshold.
The supply, temperature and wake benches were not run on it. It was not adopted, and the first cut's
follower and VCO stay. A lower PSENSE level with the same gain (smaller RL and RS, more I_0) or a
weak-inversion load and MN unit are the next steps.

4.8 Unit mirrors raised VA and clipped the follower at slow
-----------------------------------------------------------

Building the sensing stage's mirrors from true 4/2 units gave pair A and pair B one full unit each
and NL a lower density, which raised VA by 31 mV at tt. With the first cut's follower this put PSENSE
at 0.07 V at slow, +30 mV, and the sensitivity fell to 2.50 V/V at slow. NL went back to one 10/2
device at one unit, which brings VA back to within a few mV of the first cut.

4.9 Current-fed ring with a rising count, third attempt
-------------------------------------------------------

The third attempt kept the first cut's follower and converter front end and fed the converter's pfet
units straight into the ring's rail VR, with a floor of generator units beside them, so no mirror sits
between PSENSE and the ring. The count still rises with threshold, and the slow corner's ring is
simply given the headroom. On the ``shift`` bench at commit 7a8e807 (schematic chain, extracted
sensing stage) the slope was 0.96, 0.64 and 0.88 %/mV at tt, slow and fast, and the VCO alone moved
0.51, 0.29 and 1.00 % over the supply range. It was adopted. The faults met on the way are 4.10 to
4.13.

4.10 Level shifter held by its own pull-ups
-------------------------------------------

With 1/0.15 nfets against 0.42/0.15 pfets, and then 3/0.15 against 0.42/0.6, the shifter never
flipped at tt and fast, because its nfets see only VR (0.69 V at ff, 70 °C) on their gates while
the cross-coupled pfets see the whole of VDD. SHIFTB fell only to 1.24 V at fast. The nfets are now
8/0.15 against 0.42/0.3 pfets.

4.11 Slow shifter edge at the slow corner
-----------------------------------------

With five stages and 0.42/0.5 pull-ups, SHIFT rose only to 1.32 V of 1.62 V before the next falling
edge at slow, and the ``shift`` bench found no edges. The large shifter nfets also loaded two ring
taps. Two inverters on VR now square one tap and drive the shifter with both phases, the ring has
seven stages again and the pull-ups are 0.42/0.3.

4.12 Slow wake from the floor's load on VBP
-------------------------------------------

Twelve floor units put about 0.8 pF of gate on VBP, and the generator then settled with a slow tail,
so CKV was still 1.44 % high at 1.0 µs and the ``wake`` bench gave 1.055 µs at slow. The floor is now
nine units with a smaller ring, and wake is 0.89 µs at slow.

4.13 PTAT floor against the temperature row
-------------------------------------------

With eight to twelve floor units the VCO's share of temperature drift was 55 to 68 mV, and
temp_drift reached 27.2 mV at fast, because the floor follows the generator's PTAT current and the
ring speeds up as VR falls. Four units gave 4.7 mV at fast, but fmin fell to 61 MHz there. Nine units
with a faster ring gave 11.1 mV at fast and fmin 104 MHz. A floor that is flat over temperature
would need a second reference and is not built.

4.14 Long-channel ring lost the slow corner
-------------------------------------------

The specification makes every transistor but the pair long-channel, and the ring, its drivers and
the shifter of 4.9 use L = 0.15 µm. A version with every VCO device at L = 0.3 µm (seven 1/0.3 and
2/0.3 stages, shifter nfets on two ring taps, 0.42/1 pull-ups, converter units of 10/1 with their
bodies on VDD, thirteen floor units) met the ``shift`` rows at tt and fast, but at slow the ring needs
VR near 1.2 V, so the converter had 18 mV of saturation margin at +30 mV. With the first cut's
follower the shifter's pull-ups could not rise in time above about 210 MHz, CKV fell to 165 MHz at
+30 mV and the slope to 0.03 %/mV, and wake took 1.11 µs at slow because thirteen floor units load
VBP. Drivers on VR to speed the shifter took more charge per period than the rail's few µA could give
(DRIVE reached 0.39 V at fast). The L = 0.15 µm ring of 4.9 stays, and the device-length rule is
listed as open.

4.15 Wake over 1 µs with the extracted generator
------------------------------------------------

The clean-clone CI run of commit a080583, the first with the extracted generator and the current-fed
ring together, gave wake 1.04 to 1.36 µs against 1 µs, where the same VCO had given 0.83, 0.89 and
0.66 µs with the generator's schematic. The extracted generator lets its kick go about 0.4 µs after
EN at slow, and nine 4/2 floor units on VBP turned the kick's undershoot of VBP into a frequency
overshoot of 90 %. Five 2/1 floor pfets (a seventh of the gate area) gave 0.89, 1.07 and 0.70 µs,
and converter units of 10/1 instead of 20/1 gave 1.075 µs at slow, so the load on PSENSE is not what
is left. Most of the remaining time at slow is the generator's own start. This is not fixed, and the
row is listed.

4.16 Nine-stage ring at L = 0.5 µm
---------------------------------

A ring of nine 0.42/0.5 nfet and 0.84/0.5 pfet stages needs far more rail and current than the ring
of 4.9. The ``ring_length`` bench (``make ring-length``, commit 860bc87) feeds it from an ideal
source, which stands for nothing in the IP. At 5, 10, 20 and 40 µA it runs at 89, 148, 239 and
368 MHz at tt with VR at 1.20, 1.36, 1.59 and 1.94 V, and at 85, 142, 230 and 357 MHz at slow with
VR at 1.27, 1.42, 1.65 and 2.00 V. The same switches starved per stage, by 2/1 nfet sinks or 2/1
pfet sources, reach at most 269 and 217 MHz at tt and 193 and 154 MHz at slow, even at 96 µA a
stage, so the starved rings are no way round it. In the VCO with this ring, and every tap, driver,
shifter and buffer device at L = 0.5 µm, the ``shift`` bench missed two rows. At tt the converter
gave 0.65 to 2.5 µA a unit, so CKV ran at 70.7 to 126.9 MHz and vco_fmin was missed. At slow VR stood
at 1.32 to 1.36 V, which leaves the converter under 0.3 V of the 1.62 V supply, so its units were
out of saturation by up to 182 mV, CKV ran at 106.2 to 121.8 MHz and the slope fell to 0.217 %/mV.
The ring of 4.9 stays at L = 0.15 µm, now with nine stages, and the device-length rule is listed as
open.

4.17 Nine stages lost the supply compensation at slow
-----------------------------------------------------

The seven-stage VCO of 4.9 moved 1.60 % over the supply range at slow at a fixed converter input,
against the chain's 12.5 mV of reading, and the ``supply`` row read 9.52 mV there. The nine-stage ring
moves only 0.27 %, so the row was missed at slow: 13.08 mV with a floor of five 1/0.5 pfets,
12.55 mV with nine 2/1 pfets, and 11.5 mV with the seven-stage VCO's converter and floor on nine
stages (``signoff sim`` of the ``supply`` bench at slow). The cause is the follower, whose output
lets VDD - PSENSE grow with the supply. A supply bleed of four 0.42/8 nfets in series from VR to VSS,
their gates on EN, takes 1.2 to 2.1 µA off VR over the range at slow, and the row reads 3.5, 8.1 and
0.8 mV at tt, slow and fast (3.4, 7.8 and 1.1 mV with the L = 0.5 µm prescaler in the CI run of
commit b95f1fd). In a deck of the VCO alone at slow, three, four and six 0.42/8 nfets in
series slowed the ring by 4.5, 3.3 and 2.1 % over the range, and a single 0.42/8 by 15 %. The bleed raised the
temperature drift at fast from 12.7 to 16.1 mV (19.4 mV with the floor trim of 4.19 and the
L = 0.5 µm prescaler, against 20 mV), and at sf, where the slope is 0.31 %/mV, it
over-corrects: the ``supply`` bench at sf, run once outside CI, reads 14.6 mV (listed as
``skew-environment``).

4.18 Nine converter units
-------------------------

A converter of nine 10/1 units held the slope at sf (0.434 %/mV), but raised the ring to 519 MHz at
slow, where the shifter's 0.42/0.3 pull-ups no longer rose in time and the duty cycle of CKV collapsed,
and to 724 MHz at fs, +30 mV, within 12 % of the 818 MHz row. A faster ring also takes more time points
in each 22 µs conversion. Five units and 0.84/0.3 pull-ups were adopted. Four units missed fmin at sf.

4.19 fmin against the slope at sf
---------------------------------

At sf the follower leaves the converter nearly off at -30 mV (VA 0.48 V, VDD - PSENSE about 0.8 V),
so the floor carries most of the ring's current, and every floor device that lifts fmin lowers the
slope. The ``shift`` bench of the skew configuration gave these pairs of fmin and slope at sf: a floor
of five 1/0.5 pfets, 122.6 MHz and 0.251 %/mV; nine 2/1 pfets, 115.4 MHz and 0.274 %/mV; with the
supply bleed of 4.17 and nine 2/1 pfets, 87.4 MHz and 0.367 %/mV; with one more pfet of 0.42/0.5,
0.5/0.5, 0.64/0.5 and 0.75/0.5, 99.7 and 0.314, 101.9 and 0.306, 104.5 and 0.300, and 105.7 MHz and
0.294 %/mV; with two more 2/1, 109.7 MHz and 0.287 %/mV. The 0.5/0.5 was adopted, the one choice that
meets both rows, by 1.9 % in fmin and 2 % in slope. The cause is the follower's output range against
the converter's input, which is to be re-budgeted.

4.20 Temperature, supply and wake at sf
---------------------------------------

The benches of ``signoff/ilivet.toml`` were run once at sf and fs through
``signoff/crossings/ilivet_skew_crossings.toml``, outside CI. At fs every row is met (temperature
8.2 mV, supply 7.9 mV, wake 0.36 µs, idle 2.0 nA). At sf the reading moves 91.7 mV over 0 to 70 °C, because the
floor, which follows the PTAT generator, carries most of the ring's current and the slope is
0.31 %/mV. The supply drift is 14.6 mV (4.17), and wake at +30 mV takes 1.10 µs. These are listed as
``skew-environment``, with the same cause as 4.19.

4.21 Prescaler power at L = 0.5 µm
---------------------------------

With every prescaler device at L = 0.5 µm and the W/L of the L = 0.3 µm cut, the core drew 297 µW at
fs, 0 mV on the ``shift`` bench against 221 µW before, and 166 µW in a conversion at tt against the
200 µW row. A trial with minimum 0.42/0.5 keepers and a second divider at 3/5 of the width drew 24 µW
less at fs, but its ``prescaler_shift`` figure at fast rose from 0.5 to 1 edge, the row's limit, so it
was not adopted. The power at fs is stated in the datasheet, section 4.5.

5. Conversion logic
===================

5.1 Double clocking through the ADC bridge
------------------------------------------

The ADC bridge reports a level between its thresholds as unknown, and Icarus takes both 0 to x and
x to 1 as rising edges. CLK and CK4 were counted twice whenever a time point fell between 40 % and
60 % of the supply, and a conversion of a 62.5 MHz clock ended at 11.85 µs with 1135 counts instead
of 1250. Every input bit of the co-simulation top now keeps its last known level, as a Schmitt
input would.

5.2 A missing compiled logic hangs ngspice
------------------------------------------

Where the compiled logic is missing, ngspice waits instead of stopping. The tests run it with a time
limit, and the benches check for the file before they start a conversion.

6. Benches
==========

6.1 Ringing supply currents under trapezoidal integration
---------------------------------------------------------

A kit buffer whose input stepped once drew about ±1 µA from its input and supply for tens of
microseconds in a transient with 2 ns steps, and the start-up bench read 99 µs of settling for a
generator that had settled in 0.44 µs. Node voltages were right, but the device currents rang
between time points under trapezoidal integration, and a run with 0.2 ns steps changed their
values. Every transient bench now uses Gear integration, under which the same buffer draws 7 pA.

6.2 Unsaved supply node in the convert deck
-------------------------------------------

The convert deck saved only the vectors that its figures use, and its thresholds were taken from
v(vdd), which was not among them, so every measure failed after a 20 minute run. The deck now saves
v(vdd), and signoff rejects a run whose measures fail.

6.3 A coarser print step did not speed the conversion
-----------------------------------------------------

The transient benches forced a 50 ps step, and ``convert`` took 25 min at tt. With a print step of
1 ns and a step limit of 200 ps the count moved from 1150 to 1151, ``shift`` fell from 176 s to 131 s,
but ``convert`` still took 28.6 min on a machine shared with other simulations. ngspice's ``rusage``
on the first 3 µs of the deck gave 62,015 accepted and 26,370 rejected time points, about 100 a ring
period, with 138 of 190 s spent loading the device models, so the ring's own edges and the model
evaluation set the time, not the print step. Trapezoidal integration ran the same 3 µs in 128 s
against 173 s, but it is not used, because of 6.1. The conversion stays the longest run (open).

In a clean-clone CI run, with the 30 mismatch samples of seven points each sharing the 8 cores,
signoff stopped ``convert`` at tt at its limit of 30 min. ``convert`` and ``read`` now have a limit of
60 min. Each of them is still over the 15 min that a run may take, and the CI run over 30 min.

6.4 Wake and start-up faults after the step change and the drawn generator
--------------------------------------------------------------------------

With the 1 ns print step the wake bench's period-by-period frequency did not settle within 1 % where
its final value is taken, so ``wake`` and ``idle`` gave no value in the clean-clone CI run. The wake
deck is back on a forced 50 ps step. In the same run the two start-up faults were not caught, because
they patch the generator's schematic while the core benches simulated its extracted netlist. The core
configuration simulated the generator's schematic again until the faults moved into the layout script.
Both faults now put a drain of the start-up branch on a stray net in the generator's layout table, and
the core configuration simulates the extracted generator.

6.5 Ring frequency error of the 200 ps step limit
-------------------------------------------------

The core benches limit the transient step to 200 ps (section 6.3). Runs of the core testbench on the
header and netlists that signoff wrote for sample 2 of the ``mismatch`` bench at tt (commit 12b7e1a,
generator and sensing stage extracted, mismatch switched off) gave CKV in the 1.0 to 1.5 µs window as in
the next table. The runs were made outside signoff with its own ngspice settings.

.. list-table:: CKV against the step limit, tt
   :header-rows: 1

   * - Step limit
     - f at 0 mV (MHz)
     - f at +30 mV (MHz)
     - 0 to +30 mV secant (%/mV)
     - Time a transient (s)
   * - 200 ps
     - 235.70
     - 265.65
     - 0.424
     - 17
   * - 100 ps
     - 231.60
     - 269.00
     - 0.538
     - 25
   * - 50 ps
     - 231.79
     - 270.23
     - 0.553
     - 40
   * - 25 ps
     - 232.03
     - 270.70
     - 0.556
     -

At 200 ps the frequency is 1.6 % high at 0 mV and 1.9 % low at +30 mV, and it wanders by about 1 %
between quarters of the window, while PSENSE is the same to 0.01 mV at every step limit. The secant
reads 24 % low, and every frequency-based reading carries errors of a few mV. At 50 ps the window is
steady to 0.05 % and within 0.5 % of the 25 ps run, and gives 224.93 MHz at -5 mV and 238.55 MHz at +5
mV. The step limit is shared by ``shift``, ``temp``, ``supply`` and ``mismatch`` and is still 200 ps. A
limit of 50 ps would cost about 2.3 times the transient time, and 100 ps about 1.5 times with the secant
3 % low.

The error belonged to the starved ring's slow, rail-to-rail edges. With the current-fed ring of 4.9
(commit 7a8e807 and after), ``shift`` at tt gave 144.02, 196.38 and 255.50 MHz at -30, 0 and +30 mV
with the 200 ps limit, 146.05, 199.13 and 258.98 MHz with 100 ps and 146.41, 200.36 and 261.26 MHz
with 50 ps. The 200 ps limit now reads every frequency about 2 % low, by the same fraction at each
shift, and the slope 0.946 against 0.955 %/mV. The benches keep 200 ps, and every frequency row keeps
more than 2 % of margin.

6.6 Gear integration read the ring slow, and the conversions ran over 15 min
----------------------------------------------------------------------------

The 2 % of section 6.5 came from the integration, not from the step limit alone. Gear's damping
and ngspice's default truncation tolerance (trtol = 7) let the step grow across the ring's edges.
The conversion deck, whose logic bridges make ngspice force trtol = 1, still read 0.65 % slow under
Gear and took 986 s at tt. Runs of the first 3.5 µs of the conversion deck at tt (commit 9daf348,
CKV over 200 periods from 2 µs, core current from 2 to 3.5 µs) gave the next table.

.. list-table:: Integration of the conversion deck, tt
   :header-rows: 1

   * - Options
     - CKV (MHz)
     - Core current (µA)
     - Time points
     - Time (s)
   * - Gear, reltol 1e-3 (previous)
     - 190.80
     - 53.76
     - 91,247
     - 120
   * - Gear, reltol 1e-4, KLU
     - 191.99
     - 54.20
     - 218,486
     - 248
   * - trapezoidal, reltol 1e-4, KLU
     - 192.08
     -
     - 155,300
     - 183
   * - trapezoidal, reltol 1e-3, KLU
     - 192.17
     - 54.37
     - 63,406
     - 86
   * - trapezoidal, reltol 2e-3, KLU (adopted)
     - 191.84
     - 54.25
     - 42,574
     - 63
   * - trapezoidal, reltol 1e-3, trtol 7 restored with ``xtrtol``
     - 188.42
     - 53.40
     - 17,173
     - 40

Trapezoidal integration at reltol 2e-3 with KLU is within 0.2 % of the tight runs and takes half the
time of the previous Gear run, while trtol 7 reads 1.9 % slow. The benches of the whole core now use it
with trtol = 1 and no step limit. On the ``shift`` deck at tt the three frequencies came to 134.81,
191.78 and 260.28 MHz against 134.98, 192.08 and 260.01 MHz at reltol 1e-4, where the previous Gear
options with the 200 ps limit gave 132.89, 188.11 and 254.11 MHz. At slow, -30 mV, the adopted options
gave 209.39 MHz against 210.27 MHz.

Supply currents ring under trapezoidal integration (section 6.1), so the ``startup`` and ``wake``
benches, which judge a current's settling and the idle current, keep Gear. The conversion's power is
an average over the 20 µs window and is within 0.1 % of the tight run.

The benches of steady figures (``shift``, ``temp``, ``supply``, ``mismatch``) also stopped simulating the
start. Each transient begins at the operating point with EN high and the first ring node held low
during that point only, and its window opens after 0.3 µs instead of 1 µs. At slow the previous start
from EN had not settled at 1.0 µs (PSENSE 1.8 mV away from the operating point at -30 mV), which the
``wake`` row also shows. With a 1.0 µs settling time instead of 0.3 µs the figures at slow were the same
to 0.1 mV and 0.1 MHz.

6.7 Dropped ring edges at sf
----------------------------

At sf the ``shift`` bench (trapezoidal, trtol = 1, 1 ns print step, no step limit) read 21.3, 13.3
and 48.8 MHz at -30, 0 and +30 mV from periods scattered between 10 and 192 ns, where the same deck
with a 20 ps step limit ran at a steady 10.677 ns. Without a step limit the integration stepped over
edges of the ring on its 0.85 V rail, and nothing rejected a period set with a dropped edge. Every frequency and settling
measurement now fails its run when a period lies more than 25 % from the median, and a test reads the
recorded waveform of that run. ``make step-check`` compares the benches' settings with a 20 ps step at
reltol = 1e-4 at each corner; its figures are in the datasheet, section 7.

6.8 Conversions stopped at 30 minutes on two cores
--------------------------------------------------

The clean-clone CI run of commit 3c83aac on a two-core machine spent 4062 s in the configuration
``signoff/ilivet.toml`` and stopped ``convert`` and ``read`` at tt after 30 minutes each, so the
conversion, reading, power and prescaler rows gave no value. That commit's ``supply`` and ``temp``
benches simulated all five points at each of three offsets, 15 to 20 transients a corner, and its
follower clipped PSENSE (3.10). A conversion of commit 47ecdaf at tt then took 29.9 min here with
eight to ten other simulations sharing the 8 cores, and 6 µs of the conversion deck took 432 s with
that design and 416 s with the sensing stage and follower of commit 4554ad0, so the conversion's
cost comes from the machine's load, not from the new blocks. ``supply`` and ``temp`` now simulate
the ends and the middle at ±30 mV (11 to 14 points a corner), and ``convert`` and ``read`` may run
60 minutes before signoff stops them. Each conversion is still over the 15 minutes that a run should
take: the clean-clone CI run of commit d04916c passed in 4351 s on 8 cores, with conversions of 33.9
to 39.2 min and 458 min of runs in all, against 150 (datasheet, section 7).

7. Model, logic bench and flow
==============================

7.1 Quadratic VCO transfer in the model
---------------------------------------

The first fit took ln f as a quadratic in VDD - PSENSE over the block runs at -45, -15, +15 and +45 mV.
At tt it put the model 1.56 % above the core at -30 mV (135.72 against 133.63 MHz), while VA and
PSENSE agreed within 0.35 mV. The residuals at the four fit points alternated in sign, because the
ring's transfer bends both ways over the range. A cubic term through the four points brought the
error at -30 mV to 0.72 % (134.59 MHz, ``signoff sim`` of ``model`` at tt).

7.2 Temperature terms extrapolated from the middle of the range
---------------------------------------------------------------

The first fit took each block's temperature terms from runs at 17.5 and 52.5 °C and extrapolated them
to the ends. At fast, whose own temperature is 70 °C, the model read 152.1 MHz at 0 °C against the
core's 157.2 MHz (3.24 %, row missed). The ring's temperature curve at a fixed input is not quadratic
over 0 to 70 °C. The temperature and supply terms now come from the ends of each range, or from its
middle and far end where the corner sits on an end. They are taken at -15 and +15 mV and averaged, so
the agreement points at zero shift are still points that the fit never used. The error at fast fell to
1.15 %.

7.3 Follower curvature at slow, +30 mV
--------------------------------------

With a quadratic follower the model's PSENSE at slow, +30 mV was 7.5 mV off the core, where the
follower's output sink runs out of headroom (the open headroom item). The follower takes a cubic term
as the ring does, which brought that error to 2.0 mV.

7.4 Model frequency of zero at the first point
----------------------------------------------

The model first computed its chain in an ``always @*`` block. When the first point equalled the
inputs' initial values, no input changed, the block never ran, and the ring stopped the run with a
frequency of 0 MHz. The chain is now written as continuous assignments, which Icarus evaluates at
time zero.

7.5 Counter carry chain at the slow Liberty corner
--------------------------------------------------

With the platform's adder map, Yosys built the 12-bit counter's carry as a chain of eleven half
adders, and the CK4 domain missed setup by 1.607 ns at the slow corner after the flow's own repair
(CK4 at 4.07 ns). The flow's configuration clears ADDER_MAP_FILE, so that ABC maps the adder, and the
worst slack at slow became 0.397 ns, set by hold. The RTL did not change.

7.6 Unknown-output watch narrower than the outputs
--------------------------------------------------

The first logic bench compared 28 bits of a 30-bit concatenation in its unknown-output watch, so
COUNT[11:10] was never watched. The watch now covers every output of the controller and of the
co-simulation top.
