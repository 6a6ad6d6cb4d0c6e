.. ------------------------------------------------------------------------------
.. datasheet.rst   ILIVET local NMOS threshold monitor
.. ------------------------------------------------------------------------------

==========================================
ILIVET local NMOS threshold monitor, SKY130
==========================================

1. Description
==============

ILIVET reads the threshold voltage of one minimum-length nfet_01v8 pair as a count in a 20 µs window.
A self-biased generator forces a fixed current through the pair in weak inversion, so that the node VA
carries the sum of the two pair devices' threshold drops. A degenerated follower amplifies VA into the
sensor output PSENSE, referred to VDD. The VCO's converter turns VDD - PSENSE into the current that
feeds a ring of nine stages through its own rail. A level restorer and a divide-by-4 ripple prescaler clock a 12-bit
saturating counter, which the conversion logic opens for 1000 cycles of the 50 MHz bench clock. The
count rises with the pair's threshold. It is untrimmed, and a reading is taken as a difference against
the same site's reference count or against the site's slope.

2. Pins
=======

The IP has the pins in the next table. VDD and VSS supply the analog blocks and the logic alike.

.. list-table:: Pins
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - in
     - Bench clock, 50 MHz nominal
   * - RST_N
     - in
     - Asserted asynchronously, released on CLK. COUNT, DONE, OVF and EN are 0 after reset
   * - START
     - in
     - One CLK cycle high starts a conversion. Ignored while one runs
   * - COUNT[11:0]
     - out
     - CK4 rising edges in the window, held until the next START
   * - DONE
     - out
     - High from the capture of COUNT until the next START
   * - OVF
     - out
     - The counter saturated at 4095

3. Operation
============

START raises EN, which reaches the analog blocks through a sky130_fd_sc_hd__buf_2. After 50 cycles
of CLK (1 µs) the window opens for 1000 cycles (20 µs). The window enters the CK4 domain through two
flip-flops, so both of its edges are delayed alike. Eight cycles after the window closes, EN falls. CK4
has then stopped, so COUNT is static when the CLK domain captures it and raises DONE. The counter
saturates at 4095 and sets OVF. The CK4-domain flip-flops are held in asynchronous clear from the
capture of COUNT until the next START, and the clear is released only while the window is closed.

With EN low every block draws leakage only. VA and every ring node are forced to fixed levels, VBP and
PSENSE are pulled to VDD, and the generator's start-up branch is off.

4. Blocks
=========

4.1 Generator (ilivet_bias)
---------------------------

Two long nfets in weak inversion, N1 (5/1) and N2 (four 5/1 units) with res_high_po in its source,
close a ΔVGS loop through a mirror of 4/2 pfets, so the unit current is n·UT·ln 4 / RS, about 0.43 µA
at tt. The loop gain is about 0.42 at every corner. The core is three such replicas in parallel on
one 35.99 µm resistor, a third of one core's 110 µm once the resistor's head and end are counted, so
VN and VBP carry three units of gm against the fixed load that the sensing stage, the follower and
the VCO's floor put on VBP. In the netlist's notes one core settled with a tail of 107 ns at slow and
three with 59 ns, which the wake row needs (design failures, section 2.4).

The kick is a 0.42/2 nfet from VBP whose source switch closes with EN. Its gate KICK rests at VDD
through a 0.42/15 pull-up, so the kick pulls VBP down at once, and four N1 units on VN take KICK low
once the core conducts, 45 to 86 ns after EN in the drawn cell (design failures, section 2.3). VCAS
for the sensing stage's cascode comes from a unit copy into two stacked nfet diodes.

The unit current is PTAT, as n·UT / RS is: the review of commit a7602b2 gave 0.406, 0.437 and
0.484 µA at 0, 27 and 70 °C at tt (+19 %), with one core of the same current. The published design
mirrors a temperature-independent current. Here the temperature terms cancel after the generator: VA
moves with temperature as the pair's thresholds do, the follower's degenerated NF and its load PL
turn that into VDD - PSENSE, and in the converter MP runs at several times PL's density, so the PTAT part of
their VSG difference takes current off the ring as the die warms, against the ring and the floor,
which both speed up. The ``temp`` bench prints each block's share at every corner.

4.2 Sensing stage (ilivet_sense)
--------------------------------

The pair is four fingers of 0.42 × 0.15 µm, two for each device. Pair B is a diode from VA to node S1,
and pair A, below the cascode N3, has its gate lifted above S1 by the diode NL. Both pair devices
carry one unit, so their threshold drops add and dVA/dVth is about 1 + nB/nL, 1.93 to 1.97 V/V. VA
sits near 0.83 V at tt. A negative loop through pair A's gates regulates the current split, and its
phase margin has a row of its own. While EN is low, VA is parked at VSS, because holding any higher
level would draw current.

Every current ratio is built from repeated units, because the kit's width bins make a wider device
no true multiple. P2 is two 4/2 pfet units and PL and PB one each, NS is two 7/2 nfet units of NB,
and NL is five 10/0.5 nfet_01v8 units. Pair B's current is NS's less NL's, so NS must copy NB within
about 2.5 % for the split to hold within 10 %. S1 sits only 73 mV above VSS at sf, -30 mV, where NS
is close to triode, so NB copies at NS's own drain voltage: NX, six 10/0.5 units with their gates on
GA, holds NB's drain NBD one NL drop below GA, which is S1. NX has one unit more than NL, which puts
NBD about 5 mV above S1. With NBD below S1 the sink has a second operating point, NB near VDD and S1
at VSS, which the operating-point solver found with NX's threshold 12 mV above NL's; 40 mismatch
draws of the stage gave NBD 5.3 ± 1.8 mV above S1 (design failures, section 1.6). Measured on the
whole core by the ``shift`` bench (commit 8ee6f80, generator, sensing stage and follower extracted),
pair A's current over pair B's is 0.988 to 0.998 at tt, 0.977 to 0.986 at slow, 0.996 to 1.011 at
fast, 1.003 to 1.049 at sf and 0.976 to 0.985 at fs over -30 to +30 mV, and the ``pair_split`` rows
hold it within 10 %. NS's saturation margin at -30 mV is 87, 130, 54, 20 and 155 mV at tt, slow,
fast, sf and fs (the least of the chain at tt and fast in the same runs, and ``shift`` runs of the
stage of commit f0c343b at the other corners); where it is small, the drain match keeps the split. Pair B's source is on S1, so its body effect is part of the sensitivity.

4.3 Follower (ilivet_follower)
------------------------------

NF is four 0.42/12 nfet_01v8 units on VA in moderate inversion (gm/I of 8 to 12 /V at tt, slow
and fast, on operating points of the schematic chain), with 120 µm of res_high_po_0p35 (three
pieces) in their source. Their gate drop takes up VA's level, and near their zero-temperature point
their current falls only 2 to 6 % over 0 to 70 °C at 0 mV. A pfet mirror of 8/2 units,
which set most of the follower's mismatch, folds the current one to one onto an nfet sink of 4/4
units, three against one, which pulls PSENSE down through the load: twenty 10/0.5 pfet units as one
diode PL in series with 180 µm of res_high_po_0p35 in five pieces. The gain is 1.85, 1.76 and 1.69 V/V at tt, slow and fast on the
``follower_gain`` bench of ``signoff/ilivet_follower.toml`` (the drawn follower, commit 8ee6f80).
The sink units are 4 µm long because PSENSE follows VDD and the sink's drain conductance moves its
current with the supply; with 8/1 units a sink unit moved 9.5 % over 1.62 to 1.98 V at slow,
+30 mV (design failures, section 3.16). While EN is low, PSENSE and FD are pulled to VDD and FN to
VSS.

At EN the fold's nodes start from the rails, and NF alone would slew them on a few tenths of a
microamp at the cold, low-VA corners. A wake kick pulls FD down from EN, so PM2 overdrives FN and the
sink pulls PSENSE and PD down, until four PL units, which carry a fifth of PL's current, charge the
node KB. KB is then latched high, so the kick acts once per wake and is off in steady state, and
every node of the fold settles from its overdriven side. A reset on ENB clears KB while EN is low,
and the kick's path is switched by EN, so it draws no idle current (design failures, section 3.15).

The follower's output range is budgeted against the converter: PSENSE spans 0.778 to 0.556 V at
tt, 0.353 to 0.136 V at slow and 1.179 to 0.977 V at fast over -30 to +30 mV (``shift`` bench,
commit 8ee6f80, generator, sensing stage and follower extracted). At slow, +30 mV the output sink
keeps 48 mV and the converter's units 75 mV of saturation margin, the least of the chain there, and
the supply drift, which the sink's margin moves, is met at 7.8 mV. With NF's current nearly flat in
temperature, PSENSE rises with PL's falling drop, about 150 mV over 0 to 70 °C at 0 mV at each
corner on operating points of the schematic chain, against the ring, which speeds up as the die
warms. The temperature drift is met at tt and slow and is over its row at fast, -30 mV, where PSENSE
is highest and the converter nearest its threshold (section 5).

4.4 VCO (ilivet_vco)
--------------------

The ring is fed as a whole with one current into its own rail VR, and its speed is set by that current
and by VR, which the ring sets for itself. VDD never reaches the ring, so the supply moves the
frequency only through the output resistance of the sources that feed VR and through the supply
bleed. The VCO's netlist holds these parts:

.. list-table:: VCO devices (W/L in µm)
   :header-rows: 1
   :widths: 24 36 40

   * - Part
     - Devices
     - Reason
   * - Converter
     - five units, each a 10/1 pfet with its body on its source, gate on PSENSE, and 80 µm of
       res_high_po (about 80 kΩ) from VDD to its source
     - A resistor ratio of the follower's current, so the count per mV follows the follower's
       relative slope. Five units, not nine, for the CPU time of a conversion (design failures,
       section 4.18)
   * - Floor
     - nine 2/1 pfets and one 0.5/0.5 pfet on VBP, into VR
     - Holds the frequency above 100 MHz at sf, 1.8 V, 27 °C and -30 mV, where the follower leaves
       the converter nearly off. A bias, not a ratio. More floor lowers the slope at sf and adds PTAT drift
   * - Supply bleed
     - four 0.42/8 nfets in series from VR to VSS, gates on EN
     - Takes 1.2 to 2.1 µA off VR over 1.62 to 1.98 V at slow, so the VCO slows 2.8 % over the supply
       range at a fixed converter input (``supply`` bench) and cancels part of the chain's 12.5 mV
   * - Rail
     - 0.42/1 nfet that empties VR while EN is low, and a 5/5 nfet capacitor of about 0.2 pF on VR
     - Idle current, and smooth stage currents
   * - Ring
     - nine stages of a 0.5/0.15 nfet and a 1/0.15 pfet, the pfets in a well on VR
     - The gated 9-stage VCO of the specification. L = 0.15 µm, because a ring at 0.5 µm could not
       reach 100 MHz at tt (design failures, section 4.16)
   * - Tap and driver
     - a 2/1 and a 4/2 inverter (pfet/nfet width) at L = 0.15 µm on VR
     - Give the shifter both phases with the whole of VR at every corner, with one small load on the
       ring
   * - Level shifter
     - 8/0.15 nfets, cross-coupled 0.84/0.3 pfets on VDD, a 0.42/0.15 idle clamp
     - The nfets overpower the pull-ups with only VR on their gates; the pull-ups rise in time at the
       highest frequency of the slow corner
   * - Output buffer
     - 0.84/0.42 and 1.68/0.84 inverters at L = 0.15 µm on VDD
     - Drive the prescaler's input
   * - Enable inverter
     - 0.84/0.5 pfet and 0.42/0.5 nfet
     - ENB for the rail switch and the idle clamp

EN reaches the analog blocks through sky130_fd_sc_hd__buf_2, a standard cell of the kit, which is logic
and not part of the analog design. While EN is low, VR is emptied, PSENSE is at VDD and VBP is off,
so nothing draws current, and one shifter node is clamped.

The long-channel length of the kit is 0.5 µm. The ``channel_length`` bench (``make channel-length``,
``signoff sim`` at tt on this revision's netlists, W = 1 µm, the threshold at 100 nA·W/L and the DIBL
from 0.05 and 1.8 V of drain) gives the next table. A length is taken as long-channel where the DIBL is
at most twice its value at 4 µm, 17.0 mV/V for the nfet and 21.5 mV/V for the pfet.

.. list-table:: Threshold and DIBL against length at tt
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - L (µm)
     - nfet VT, linear (V)
     - nfet DIBL (mV/V)
     - pfet VT, linear (V)
     - pfet DIBL (mV/V)
   * - 0.15
     - 0.693
     - 54.2
     - 0.762
     - 140.9
   * - 0.3
     - 0.626
     - 22.1
     - 0.889
     - 29.9
   * - 0.4
     - 0.606
     - 18.6
     - 0.915
     - 21.8
   * - 0.5
     - 0.600
     - 14.5
     - 0.925
     - 17.2
   * - 1
     - 0.559
     - 14.6
     - 0.954
     - 12.9
   * - 4
     - 0.532
     - 8.5
     - 0.967
     - 10.8

The converter, floor, bleed, rail, enable inverter and the whole prescaler are at 0.5 µm or longer.
The ring, tap, driver, shifter and output buffer are not: they are listed in ``signoff/pending``
(vco-channel-length) with their three attempts (design failures, sections 4.14 and 4.16). A
short-channel ring reads its own threshold through VR: in the review of commit a7602b2 a 30 mV rise of
the thresholds of the ring, tap and driver moved CKV by -3.2 %, 2.9 mV of reading against the pair's 30 mV.

The frequency rises with the pair's threshold. The frequency plan covers the pair's whole spread over
the kit's corners: the kit moves the pair's delvto by +62 and -62 mV at ss and ff and by -112 and
+112 mV at sf and fs, and the reading adds ±30 mV. The next table gives each corner's range at -30 to
+30 mV from the clean-clone CI run named in section 5.

.. list-table:: Frequency plan
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Corner
     - Pair shift by the kit
     - CKV at -30 mV (MHz)
     - CKV at +30 mV (MHz)
     - Slope (%/mV)
   * - tt
     - 0
     - 161.5
     - 276.7
     - 0.902
   * - slow (ss)
     - +62 mV
     - 217.4
     - 330.9
     - 0.683
   * - fast (ff)
     - -62 mV
     - 173.7
     - 245.2
     - 0.601
   * - sf
     - -112 mV
     - 103.3
     - 128.6
     - 0.390
   * - fs
     - +112 mV
     - 307.8
     - 440.6
     - 0.590

Every corner lies between 100 and 818 MHz. The sf corner has the least margin: there VA is 0.58 V at
-30 mV, the lowest of any corner, the follower's NF carries least, and VDD - PSENSE of about 0.83 V
leaves the converter near its own threshold, so the floor carries most of the ring's current (``shift``
bench of the skew configuration in the same run). fmin and the slope pull against each other there
through the floor (design failures, section 4.19). The follower's output range was re-budgeted
against the converter for the slow and fast corners (section 4.3), and at sf its gain still falls
short (design failures, section 3.13).

The VCO's transfer curve at each corner is shown below, from ``make curves`` at commit c613a17. The
curve is the VCO alone with the extracted generator, PSENSE held through 100 kΩ at VDD - PSENSE of
0.5 to 1.6 V, against the current of the converter and floor pfets into VR. The shaded span of each
corner is its operating range at -30 to +30 mV, taken from the core's ``shift`` bench in the same run
(generator, sensing stage and follower extracted), sf and fs included. The curves were not rerun with
the followers of commit a2636d7 and later, which move those spans; PSENSE's levels in the current
design are in section 4.3.

.. image:: vco_transfer.png
   :width: 60 %

Temperature is compensated by design in this block. At fixed converter current the ring speeds up as
VR falls with temperature, and the floor rises with the generator's PTAT current. MP runs at several
times the density of PL, so the VSG difference between them is PTAT and takes current off the
converter as the die warms. The floor is kept small because it adds PTAT drift. The supply bleed
added to the drift at fast, which rose from 12.7 to 16.1 mV when it was put in (design failures,
section 4.17).

4.5 Prescaler (ilivet_prescaler)
--------------------------------

Two inverters restore the ring's edges. Two static toggle flip-flops of clocked-inverter latches
with clocked keepers divide by 4. Every device is at L = 0.5 µm, with the W/L of an earlier
L = 0.3 µm cut (unit 0.7/0.5 nfet and 1.4/0.5 pfet). The prescaler has no reset, and its starting
phase moves the count by at most one.

The longer devices cost power where the ring is fast. On the ``shift`` bench at fs, 0 mV the core's
power rose from 221 to 297 µW when the prescaler went to L = 0.5 µm (design failures, section 4.21),
and with the current blocks it is 265 µW there (220 and 309 µW at -30 and +30 mV; the CI run of
section 5). The power row is stated at tt only; its scope and its figures are in section 5. A trial
with minimum keepers and a second divider at 3/5 of the width drew 24 µW less at fs, but put the
prescaler_shift row at its limit of one edge at fast, and it was not adopted.

4.6 Conversion logic (ilivet_ctrl)
-----------------------------------

The controller is a five-state sequencer (idle, wake, window, drain, capture) on CLK with a 12-bit
saturating counter on CK4. RST_N is asserted asynchronously and released through two flip-flops. The
window enters the CK4 domain through two flip-flops, and the counter's clear is released only while
the window is closed. COUNT and OVF are sampled in the CLK domain one cycle after EN falls, nine
cycles after the window closes, when CK4 has stopped. The logic is synthesisable SystemVerilog and is
taken through OpenROAD's stock flow on sky130hd by ``flow/run.sh``, with CLK at 20 ns and CK4 at
4.07 ns, which is the specification's highest VCO frequency of 818 MHz divided by 4, with 20 % margin.
The three crossings are constrained as the synchronisers that they are. The flow's figures are in
section 5.5.

CK4 drives one clock-buffer input. The stock flow builds a clock tree on CK4, so the prescaler drives
the tree's root, one clock-buffer input, beyond the core's own 15 fF of wire, and the counter's
flip-flops hang on the tree. The benches load CK4 with one sky130_fd_sc_hd__inv_1 input. With the
counter's clock pins on CK4 directly, without a clock buffer, the power row is missed at +30 mV.

4.7 Real-number model (ilivet_model)
------------------------------------

``model/ilivet_model.sv`` maps the pair's threshold shift s, the temperature T and the supply VDD to
the CKV frequency through the three block curves below, each with first and second order terms in
ΔT = T - TEMP_REF_C and ΔV = VDD - VDD_REF_V, the corner that the fit was made at.

.. list-table:: Model equations
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Curve
   * - Sensing stage
     - VA = VA_LEVEL_V + SENSE_GAIN·s + SENSE_CURVE·s² + SENSE_TEMP·ΔT + SENSE_TEMP_CURVE·ΔT² +
       SENSE_SUPPLY·ΔV + SENSE_SUPPLY_CURVE·ΔV²
   * - Follower
     - D = VDD - PSENSE = DROP_LEVEL_V + FOLLOWER_GAIN·a + FOLLOWER_CURVE·a² + FOLLOWER_CUBIC·a³ +
       the follower's ΔT and ΔV terms, with a = VA - VA_LEVEL_V
   * - Converter and ring
     - f = FREQ_LEVEL_MHZ · exp(VCO_GAIN·d + VCO_CURVE·d² + VCO_CUBIC·d³ + the VCO's ΔT and ΔV
       terms), with d = D - DROP_LEVEL_V

The ring starts START_NS after EN rises and stops within half a period of EN falling. A ripple
divide-by-4 without reset gives CK4, which clocks ``ilivet_ctrl`` as in the circuit. The follower and
the ring take a cubic term because their curves bend both ways over the reading range (design
failures, sections 7.1 and 7.3). The defaults are the architecture's budget targets, and every use in
sign-off sets all of them from a fit.

The ``model`` bench makes the fit at each corner from two block runs on the netlists that sign-off
gives it, with nothing typed in from an earlier run. The first run is the generator and the sensing
stage, loaded by the follower, and gives VA. The second drives the follower at each of those VA levels
through 100 kΩ and loads it with the VCO, the generator and the prescaler, and gives VDD - PSENSE and
the CKV frequency. The levels, gains and curvatures come from -45, -15, +15 and +45 mV at the
corner's own temperature and supply. Each block's temperature and supply terms come from the two ends
of the range (the middle and the far end where the corner sits on an end), each the mean of runs at
-15 and +15 mV, so that the first-order cross term of shift and environment cancels at zero shift.
The bench then runs the whole core, as the ``shift`` bench does, at points that the fit did not use,
and runs the model at the same points in Icarus. The points are in the next table.

.. list-table:: Fit and agreement points
   :header-rows: 1
   :widths: 18 41 41

   * - Corner
     - Fit points (block runs)
     - Agreement points (whole core)
   * - tt, 27 °C, 1.8 V
     - -45, -15, +15 and +45 mV, and ±15 mV at 0 and 70 °C and at 1.62 and 1.98 V
     - -30, 0 and +30 mV, and 0 mV at 0 and 70 °C and at 1.62 and 1.98 V
   * - slow, 0 °C, 1.62 V
     - -45, -15, +15 and +45 mV, and ±15 mV at 35 and 70 °C and at 1.8 and 1.98 V
     - -30, 0 and +30 mV, and 0 mV at 70 °C and at 1.98 V
   * - fast, 70 °C, 1.98 V
     - -45, -15, +15 and +45 mV, and ±15 mV at 0 and 35 °C and at 1.62 and 1.8 V
     - -30, 0 and +30 mV, and 0 mV at 0 °C and at 1.62 V

5. Characteristics
==================

The figures of the sign-off run are in the next table. The generator, the sensing stage and the
follower are drawn, and every bench simulates their extracted netlists (capacitance only). The VCO and
the prescaler are still schematics with estimated wire loads. The source column gives what signoff
reports for each row, which is schematic while any block of the row's bench is one. An open row is in
``signoff/pending`` with its reason, and its status names the corners that miss; a stretch row gates
nothing, and its status says whether it is met.

.. results begin

The table is generated by ``doc/results_table.py`` from ``spec/values.csv`` of the `.ci/run` of commit b5eb2cb on a clean clone, 2026-12-25 (3378 s).

.. list-table:: Characteristics
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - Source
     - Status
   * - sensitivity
     - ≥ 3
     - 3.625
     - 3.467
     - 3.257
     - V/V
     - schematic
     - met
   * - vco_slope
     - ≥ 0.3
     - 0.9023
     - 0.6829
     - 0.6008
     - %/mV
     - schematic
     - met
   * - vco_fmin
     - ≥ 100
     - 161.5
     - 217.4
     - 173.7
     - MHz
     - schematic
     - met
   * - power
     - ≤ 200
     - 157.6
     -  
     -  
     - uW
     - schematic
     - met
   * - temp_drift
     - ≤ 20
     - 8.89
     - 3.09
     - 25.22
     - mV
     - schematic
     - open at fast
   * - supply_drift
     - ≤ 10
     - 2.256
     - 7.784
     - 2.32
     - mV
     - schematic
     - met
   * - wake
     - ≤ 1
     - 0.6282
     - 0.674
     - 0.5743
     - us
     - schematic
     - met
   * - startup
     - ≤ 2
     - 0.3125
     - 0.3726
     - 0.2637
     - us
     - schematic
     - met
   * - stability
     - ≤ 0.8
     - 0.426
     - 0.4376
     - 0.4158
     - V/V
     - extracted
     - met
   * - conversion
     - ≥ 500 and ≤ 4094
     - 1064
     - 1384
     - 991
     - counts
     - schematic
     - met
   * - reading
     - ≥ 1
     - 9.6
     -  
     -  
     - counts/mV
     - schematic
     - met
   * - model_counts
     - ≥ 1
     - 9.7
     - 9.517
     - 5.95
     - counts/mV
     - model
     - met
   * - model_agreement
     - ≤ 3
     - 0.5389
     - 0.4302
     - 1.446
     - %
     - model against schematic
     - met
   * - logic_bench
     - ≤ 0
     - 0
     -  
     -  
     - checks
     - RTL
     - met
   * - logic_reset
     - ≤ 0
     - 0
     -  
     -  
     - outputs
     - RTL
     - met
   * - routed
     - ≤ 0
     - 0
     -  
     -  
     - violations
     - routed logic
     - met
   * - slack_slow
     - ≥ 0
     - 0.397
     -  
     -  
     - ns
     - routed logic
     - met
   * - slack_fast
     - ≥ 0
     - 0.143
     -  
     -  
     - ns
     - routed logic
     - met
   * - temp_drift_stretch
     - ≤ 6
     - 8.89
     - 3.09
     - 25.22
     - mV
     - schematic
     - stretch, missed at tt and fast
   * - mismatch_stretch
     - ≤ 3
     - 5.386 (sigma of 30 samples)
     -  
     -  
     - mV
     - schematic
     - stretch, missed
   * - vco_fmax
     - ≤ 818
     - 276.7
     - 330.9
     - 245.2
     - MHz
     - schematic
     - met
   * - pair_split
     - ≥ 0.9 and ≤ 1.1
     - 0.9881
     - 0.9769
     - 1.011
     - A/A
     - schematic
     - met
   * - prescaler_shift
     - ≤ 1
     - 0.25
     - 0.25
     - 0.75
     - edges
     - schematic
     - met
   * - idle
     - ≤ 50
     - 1.219
     - 1.161
     - 21.81
     - nA
     - schematic
     - met
   * - prescaler_convert
     - ≤ 2
     - 0.25
     - 0
     - 0.25
     - counts
     - schematic
     - met
   * - sense_loop
     - ≥ 60
     - 65.73
     - 65.82
     - 66.79
     - deg
     - extracted
     - met
   * - mismatch_bias
     - ≤ 3
     - 0.8253 (sigma of 30 samples)
     -  
     -  
     - mV
     - schematic
     - stretch, met
   * - mismatch_sense
     - ≤ 3
     - 1.24 (sigma of 30 samples)
     -  
     -  
     - mV
     - schematic
     - stretch, met
   * - mismatch_follower
     - ≤ 3
     - 3.681 (sigma of 30 samples)
     -  
     -  
     - mV
     - schematic
     - stretch, missed
   * - mismatch_vco
     - ≤ 3
     - 1.619 (sigma of 30 samples)
     -  
     -  
     - mV
     - schematic
     - stretch, met

.. results end

The power row covers the five analog blocks and the enable buffer, at 0 mV with CK4 on one gate input,
not the conversion logic on the same VDD, whose power is not estimated yet. It rises with the pair's
threshold: in the same run the ``shift`` bench at tt, whose supply also feeds CK4's load, gave
157.8 µW at 0 mV and 197.6 µW at +30 mV, against the power row's 157.6 µW from the conversion at 0 mV.

The configuration ``signoff/ilivet_skew.toml`` runs the core's ``shift`` bench at the kit's skewed
corners sf and fs (1.8 V, 27 °C), where the kit moves the pair's delvto by -112 and +112 mV, with rows
of the project's own at the specification's limits. The next table gives its figures from the same run.

.. skew results begin

The table is generated by ``doc/results_table.py`` from ``spec/values.csv`` of the `.ci/run` of commit b5eb2cb on a clean clone, 2026-12-25 (3378 s).

.. list-table:: Characteristics at the skewed corners
   :header-rows: 1

   * - Row
     - Limit
     - sf
     - fs
     - Unit
     - Source
     - Status
   * - skew_sensitivity
     - ≥ 3
     - 2.943
     - 3.922
     - V/V
     - schematic
     - open at sf
   * - skew_slope
     - ≥ 0.3
     - 0.3903
     - 0.5904
     - %/mV
     - schematic
     - met
   * - skew_fmin
     - ≥ 100
     - 103.3
     - 307.8
     - MHz
     - schematic
     - met
   * - skew_fmax
     - ≤ 818
     - 128.6
     - 440.6
     - MHz
     - schematic
     - met
   * - skew_pair_split
     - ≥ 0.9 and ≤ 1.1
     - 1.049
     - 0.9765
     - A/A
     - schematic
     - met
   * - skew_prescaler
     - ≤ 1
     - 0.75
     - 1
     - edges
     - schematic
     - met

.. skew results end

The configuration ``signoff/ilivet_wake.toml`` runs the ``wake`` bench at 0 °C, where VA is lowest,
with the row wake_cold (at most 1 µs). In the same run the wake settled in 0.645 µs at ff with
1.62 V, 0.578 µs at ff with 1.98 V and 0.682 µs at tt with 1.62 V (section 5.1 gives every crossing).

5.1 Crossings of the ranges
---------------------------

Each block's shortest bench was run once at four crossings of process, environment and RC with
``signoff sim`` on the configurations in ``signoff/crossings/``, which add these corners to the
sign-off configurations: ss with 1.98 V and 0 °C, ff with 1.62 V and 70 °C, ss at 1.62 V and 0 °C with
low resistors and capacitors, and ff at 1.98 V and 70 °C with high ones. The generator, the sensing
stage and the follower were run on their extracted layouts, each with its own bench, and the core's
``shift`` bench stands for the VCO and the prescaler, all at commit 8ee6f80. The next table gives the
figures.

.. list-table:: Block benches at the crossings
   :header-rows: 1
   :widths: 20 13 12 12 12 11 10 10

   * - Crossing
     - Unit current (µA)
     - Stage gain (V/V)
     - Follower gain (V/V)
     - Sensitivity (V/V)
     - Slope (%/mV)
     - fmin (MHz)
     - fmax (MHz)
   * - ss, 1.98 V, 0 °C
     - 0.377
     - 1.972
     - 1.99
     - 3.93
     - 0.732
     - 221.4
     - 345.6
   * - ff, 1.62 V, 70 °C
     - 0.539
     - 1.929
     - 1.65
     - 3.18
     - 0.555
     - 176.5
     - 242.4
   * - ss, low R and C
     - 0.479
     - 1.972
     - 1.70
     - 3.35
     - 0.686
     - 253.4
     - 385.6
   * - ff, high R and C
     - 0.421
     - 1.928
     - 1.82
     - 3.51
     - 0.718
     - 136.7
     - 206.2

Every block met its rows at the four crossings. The least sensitivity is at ff, 1.62 V, 70 °C, the
prescaler's edge count at ss with low R and C is at its limit of one edge, and at ss, 1.98 V the core
draws 244 µW at 0 mV, against 200 µW stated at tt only.

The ``wake`` bench was run at every supply and temperature crossing of tt, ss and ff, each with the
passives that the project pairs with its process, at -30, 0 and +30 mV (``signoff/ilivet.toml`` at
tt, slow and fast, ``signoff/ilivet_wake.toml`` and ``signoff/crossings/ilivet_wake_crossings.toml``
for the rest, commit 8ee6f80, generator, sensing stage and follower extracted). The next table gives
the worst of the three offsets, which is -30 mV at every crossing, and the idle current.

.. list-table:: Wake at the supply and temperature crossings
   :header-rows: 1
   :widths: 24 28 24 24

   * - Process
     - Supply, temperature
     - Wake, -30 mV (µs)
     - Idle (nA)
   * - tt
     - 1.62 V, 0 °C
     - 0.682
     - 0.86
   * - tt
     - 1.62 V, 70 °C
     - 0.678
     - 2.81
   * - tt
     - 1.98 V, 0 °C
     - 0.594
     - 0.95
   * - tt
     - 1.98 V, 70 °C
     - 0.607
     - 4.28
   * - ss, R and C high
     - 1.62 V, 0 °C (slow)
     - 0.674
     - 1.16
   * - ss, R and C high
     - 1.62 V, 70 °C
     - 0.665
     - 1.45
   * - ss, R and C high
     - 1.98 V, 0 °C
     - 0.556
     - 1.05
   * - ss, R and C high
     - 1.98 V, 70 °C
     - 0.575
     - 1.79
   * - ff, R and C low
     - 1.62 V, 0 °C
     - 0.645
     - 0.96
   * - ff, R and C low
     - 1.62 V, 70 °C
     - 0.635
     - 11.62
   * - ff, R and C low
     - 1.98 V, 0 °C
     - 0.578
     - 1.48
   * - ff, R and C low
     - 1.98 V, 70 °C (fast)
     - 0.574
     - 21.81

At tt, 1.8 V and 27 °C the wake is 0.628 µs. The row holds 1 µs at every crossing with at least 0.32 µs to
spare, and the idle row's 50 nA with the most current at ff, 1.98 V, 70 °C.

5.2 Drawn blocks
----------------

The generator, the sensing stage and the follower are drawn by ``layout/draw.py`` with klayout.db,
each device on its own at the netlist's width and length. The pair's four fingers sit in one row as
dummy, A, B, B, A, dummy, with the dummies' terminals on VSS, and the mirror units are interdigitated.
The follower's resistors are drawn in pieces whose inner nets are strapped on met1. Each drawn block
has a configuration of its own. All three were clean in KLayout and Magic DRC and matched in netgen LVS
in the ``signoff run`` of each configuration, and the table below gives their figures from the
clean-clone CI run of section 5.

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 20 20 20 40

   * - Block
     - Area (µm²)
     - Wiring (fF)
     - Own row
   * - ilivet_bias
     - 2457.6
     - 264.7
     - unit current 0.355 (slow) to 0.566 (fast) µA, 0.437 at tt
   * - ilivet_sense
     - 1570.0
     - 183.8
     - dVA/dVth 1.930 (fast) to 1.971 (slow) V/V, 1.958 at tt
   * - ilivet_follower
     - 7899.5
     - 647.8
     - dPSENSE/dVA 1.69 (fast) to 1.85 (tt) V/V, 1.76 at slow

The generator's wiring slowed its start with one replica core (design failures, sections 2.3 and
2.4), and the follower's wiring slowed the wake (section 3.9), as did NF's small current at the cold,
low-VA corners (section 3.15). With the generator's three replica cores and
the follower's latched wake kick, the ``startup`` and ``wake`` rows of section 5 are met with all
three blocks extracted: the start settles in 0.313, 0.373 and 0.264 µs and the wake, the worst of -30,
0 and +30 mV, in 0.628, 0.674 and 0.574 µs at tt, slow and fast.

.. image:: layout_ilivet_sense.png
   :width: 60 %

.. image:: layout_ilivet_bias.png
   :width: 60 %

.. image:: layout_ilivet_follower.png
   :width: 60 %

5.3 Mismatch shares
-------------------

The ``mismatch`` bench draws one sample a run, with the pair set back to its drawn threshold. The
reading and the VCO's share come from CKV in transients and are referred to threshold through the 0 to
+30 mV secant of the same run's nominal transients. The generator, the sensing stage and the follower
reach the VCO only through PSENSE, so each of their shares is PSENSE at an operating point with that
block's own draw and every other MOS device at its nominal delvto. It is referred to threshold through
dPSENSE/dVth from operating points at 0 and +30 mV. The run fails if those two operating points put
PSENSE more than 5 mV from the mean of the matching transients, or if a share lies beyond 60 mV. The
resistors keep their draw in every share point, so each share holds the resistors' mismatch too.

The next table gives the spread of 30 fixed-seed samples at tt from the ``mismatch`` bench of the
clean-clone CI run of section 5, with the generator, the sensing stage and the follower extracted.

.. list-table:: Mismatch shares at tt, σ of 30 samples
   :header-rows: 1
   :widths: 50 25 25

   * - Share
     - σ (mV)
     - Range (mV)
   * - Reading, every device but the pair
     - 5.39
     - -9.1 to 13.9
   * - Generator
     - 0.83
     - -1.4 to 1.6
   * - Sensing stage without the pair
     - 1.24
     - -2.5 to 2.6
   * - Follower
     - 3.68
     - -9.1 to 7.6
   * - VCO
     - 1.62
     - -4.5 to 2.3

The follower dominates, and its 8/2 fold mirror sets most of its share (design failures, section
3.16). The stretch rows of 3 mV are missed by the reading and the follower and met by the generator,
the sensing stage and the VCO.

5.4 Model
---------

The next table gives the ``model`` bench's figures from the clean-clone CI run of section 5,
with the generator, the sensing stage and the follower extracted and the VCO and the prescaler as
schematics. The error is the model's CKV frequency against the core's at the agreement points of
section 4.7, and the counts per mV come from the model's own conversions at -30 and +30 mV.

.. list-table:: Model against the core
   :header-rows: 1
   :widths: 16 20 34 30

   * - Corner
     - Largest error (%)
     - Where
     - Model counts per mV
   * - tt
     - 0.54
     - 70 °C (model 217.86 against 219.04 MHz)
     - 9.70
   * - slow
     - 0.43
     - -30 mV (model 216.48 against 217.42 MHz)
     - 9.52
   * - fast
     - 1.45
     - 0 °C (model 177.23 against 174.70 MHz)
     - 5.95

Records too long for CI use the model. ``make curves`` runs the ``model_sweep`` bench at each corner,
which makes the same fit from block runs, converts from -60 to +60 mV in steps of 1 mV, from 0 to 70 °C
in steps of 5 °C and from 1.62 to 1.98 V in steps of 20 mV, and runs the core at -60 and +60 mV to
give the model's error where it extrapolates beyond the fit. The next table gives its figures from
``signoff sim`` at commit c613a17. Linearity is the largest distance of the count from its
least-squares line, referred to threshold through that line's slope. The temperature and supply
readings are referred through the -30 to +30 mV secant, as the specification's rows are.

.. list-table:: Model sweeps (model, fitted to the extracted generator, sensing stage and follower)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - Counts per mV, -30 to +30 mV
     - 10.45
     - 9.40
     - 6.38
   * - Linearity over ±30 mV (mV)
     - 2.16
     - 2.88
     - 6.22
   * - Monotonic over ±30 mV, smallest step
     - yes, 8 counts
     - yes, 6 counts
     - yes, 2 counts
   * - Linearity over ±60 mV (mV)
     - 8.57
     - 14.11
     - 24.00
   * - Monotonic over ±60 mV, smallest step
     - yes, 5 counts
     - yes, 1 count
     - no, -2 counts
   * - Count at -60 and +60 mV
     - 636, 1786
     - 896, 1837
     - 843, 1577
   * - Model error at ±60 mV (%)
     - 3.27
     - 2.51
     - 2.09
   * - Reading over 0 to 70 °C (mV)
     - 3.35
     - 1.17
     - 17.08
   * - Reading over 1.62 to 1.98 V (mV)
     - 3.45
     - 8.51
     - 0.63

The count is monotonic over the reading range at every corner. Beyond it the sweep fails in two
places. At fast the model's count flattens below -30 mV and turns back by two counts near -50 mV,
where the follower leaves the converter near its own threshold. At slow it flattens above +45 mV,
which is where that follower's output sink ran short of headroom. Beyond
±45 mV the model extrapolates its fit, and the core was run only at -60 and +60 mV, where the model is
within 3.27 %, so the shape of these ends, the turn at fast included, is a model's estimate that no
transistor run has confirmed. Over the supply range at slow the model read 8.51 mV where the
``supply`` bench read 7.80 mV on the core at five supplies, and over temperature at fast 17.08 mV
where the ``temp`` bench read 19.39 mV, both in the clean-clone CI run of commit b95f1fd, whose
blocks are those of commit c613a17.

These sweeps and the two plots below come from the sensing stage and follower of commit c613a17 and
were not rerun with those of commit a2636d7 and later (design failures, sections 1.4 to 1.6 and 3.10
to 3.16); the ``model`` bench's figures of the current design are in the first table of this section,
and its temperature drift is over its row at fast (section 5).

.. image:: model_count.png
   :width: 60 %

.. image:: model_environment.png
   :width: 75 %

5.5 Conversion logic
--------------------

The ``logic`` bench ran 810 checks in the clean-clone CI run of section 5, with none failed
and no unknown outputs after reset. The ``flow`` bench of the same run took
the logic through the stock flow to 219 cells in 2,618 µm² of standard cells (well taps included)
on a die of 7,397 µm², routed with no route, antenna or unrouted-net violations. With CLK at
20 ns, CK4 at 4.07 ns, the routed parasitics and a 5 % derate, the worst slack is 0.397 ns at the
slow Liberty corner (ss, 100 °C, 1.60 V) and 0.143 ns at the fast one (ff, -40 °C, 1.95 V). The
logic's power is not estimated yet, and the power row of section 5 covers the analog blocks and the
enable buffer, not the conversion logic; the ``shift`` bench at tt gave 157.8 µW at 0 mV and
197.6 µW at +30 mV in that run.

6. Changes from the published design
====================================

The architecture is the sub-threshold process sensor of "A 45.6 µm² 13.4 µW 7.1 V/V Resolution
Sub-Threshold Based Digital Process-Sensing Circuit in 45 nm CMOS" (Datta and Burleson, section 2.2),
carried from 45 nm SOI to SKY130 bulk. The next table gives each change and its reason.

.. list-table:: Changes from the published design
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - nfet_01v8 and pfet_01v8 at L = 0.5 µm or longer outside the pair, where the published design
       used thick-oxide devices
     - SKY130 has no thick-oxide 1.8 V device. 0.5 µm is the shortest length whose DIBL is within
       twice its value at 4 µm (section 4.4)
   * - The VCO's ring, tap, driver, output buffer and shifter nfets at L = 0.15 µm and the shifter's
       pull-ups at 0.3 µm
     - A nine-stage ring at 0.5 µm could not reach 100 MHz at tt, and every VCO device at 0.3 µm lost
       the slow corner (design failures, sections 4.14 and 4.16). Listed as open
   * - A PTAT generator (n·UT·ln 4 / RS) in place of a temperature-independent current
     - A ΔVGS generator needs no reference and starts from one kick. The temperature terms cancel
       after it, in the follower and the converter, against the ring and the floor (section 4.1);
       the ``temp`` bench prints each block's share
   * - Three replica cores on one resistor, and a kick at VDD behind an EN source switch
     - The wake row: one core settled with a 107 ns tail at slow, and a kick charged from VSS let go
       0.55 µs after EN (design failures, sections 2.3 and 2.4)
   * - Stacked pair with a regulating loop instead of a positive-feedback pair
     - The positive-feedback pair reached only 1.3 V/V at tt and 1.04 to 1.14 V/V at slow in
       simulation, because pair B's share of the current moved about 40 times over corners. DIBL is
       weaker at 0.15 µm than at 45 nm
   * - Follower mirrored and degenerated by a kit resistor, with its input in moderate inversion
     - Each gate-source drive is referred to the rail that sets its node. The thin-oxide input's
       gate drop takes up VA's level, which a sub-threshold input could take only with a thick-oxide
       device, and near its zero-temperature point its current leaves PSENSE free to rise with PL's
       drop as the die warms (section 4.3)
   * - A latched wake kick on the follower's fold
     - At the cold, low-VA corners NF's few tenths of a microamp slewed the fold from the rails too
       late for the wake row (design failures, section 3.15)
   * - Converter degenerated by a kit resistor, with a floor current
     - A linear converter keeps the slope below 1.2 %/mV, where an exponential copy reached 4 to 8 %/mV.
       The floor holds fmin at sf, 1.8 V and 27 °C, where the follower leaves the converter nearly off
   * - A supply bleed from the ring's rail
     - The follower lets VDD - PSENSE grow with the supply; the bleed cancels part of it, so the
       supply row is met at slow (design failures, section 4.17)
   * - Ring fed as a whole into its own rail instead of a current-starved ring on VDD
     - A starved ring's period is C·VDD/I, so the first cut's frequency moved 21 % over the supply
       range and the reading 43 to 171 mV. A current-fed ring sets its own rail, and its frequency
       moved 0.2 to 1.7 % over the supply range at a fixed converter input
   * - Pair body on the substrate
     - There is no floating SOI body. Pair A's source is on VSS, but pair B's source S1 sits 73 to
       258 mV above it over the five corners and ±30 mV (operating points of the schematic stage), so
       pair B reads its threshold with that much body bias
   * - 1.8 V supply, 0 to 70 °C
     - The SoC's core domains
   * - On-chip divide-by-4 and 12-bit counter instead of a divide-by-32 for pad probing
     - The count is read by the SoC, and the ring's rail swing needs a level shifter
   * - Nine ring stages, with a frequency that rises with threshold
     - The specification's gated 9-stage VCO. The published design lets the frequency fall with
       threshold; a falling count failed on the converter's headroom here (design failures,
       section 4.7)
   * - EN buffered by sky130_fd_sc_hd__buf_2
     - EN comes from the conversion logic, so its buffer is a standard cell of the logic

7. Verification
===============

The sign-off configuration ``signoff/ilivet.toml`` holds every row of the specification and the
project's own rows, and ``signoff run`` judges them at tt, slow (ss, 1.62 V, 0 °C) and fast (ff,
1.98 V, 70 °C). The benches are in the next table.

.. list-table:: Benches
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Circuit and stimulus
   * - shift
     - Core at -30, 0 and +30 mV of pair threshold, set through each pair device's delvto on top of
       the kit's own value. Sensitivity, slope, lowest and highest frequency, CK4 against CKV / 4
   * - temp
     - Core at 0, 17.5, 35, 52.5 and 70 °C, and ±30 mV at the corner's own temperature for the slope.
       Drift and the share of each block
   * - supply
     - Core at 1.62 to 1.98 V in five steps, and the VCO alone at a fixed VDD - PSENSE
   * - wake
     - Core with EN rising and falling through the kit buffer, at -30, 0 and +30 mV in one run, each
       offset 2.5 µs from EN with its final frequency taken over 1.7 to 2.5 µs. Settling, the worst
       of the three, and idle current after the last enable
   * - startup
     - Generator and sensing stage from supply ramps of 1 µs and 100 µs and from EN
   * - loops
     - AC loop gain of the generator's loop and phase margin of the sensing stage's loop
   * - convert
     - Core with the logic in d_cosim, one conversion at 0 mV. Count, power, COUNT against CKV / 4
   * - read
     - As convert, at -30 and +30 mV, tt only
   * - mismatch
     - Core with 30 fixed-seed samples at tt, the pair set back to its drawn threshold. Each block's
       share is read with its own draw and every other device at its nominal delvto, from CKV for
       the VCO and from PSENSE at operating points for the blocks ahead of it
   * - model
     - Block runs at the fit points, the model's fit, and the core against the model at the
       agreement points (section 4.7). Largest frequency error, and the model's counts per mV
   * - logic
     - Two self-checking benches in Icarus, both with the co-simulation top. One drives the logic
       from behavioural CK4 sources and holds the reset test. The other runs it around the model
       over shift, temperature and supply, with START held high and repeated, a reset in every
       state, a saturating ring and a ring that stops. Failed checks and unknown outputs
   * - flow
     - The stock OpenROAD flow on sky130hd, then OpenSTA at the slow and the fast Liberty corner
       with the routed parasitics and a 5 % derate. Route, antenna and unrouted-net violations and
       the worst slack at each corner

The configuration ``signoff/ilivet_skew.toml`` runs the ``shift`` bench at sf and fs (1.8 V, 27 °C)
with the rows skew_sensitivity, skew_slope, skew_fmin, skew_fmax and skew_prescaler at the
specification's limits. The configuration ``signoff/ilivet_wake.toml`` runs the ``wake`` bench with
the row wake_cold at ff with 1.62 V and with 1.98 V and at tt with 1.62 V, all at 0 °C, where VA is
lowest and the follower's current least. Neither is locked, and ``make test`` runs them like every
other configuration. The ten other supply and temperature crossings of tt, ss and ff are in
``signoff/crossings/ilivet_wake_crossings.toml``, run outside CI (section 5.1).

The ``shift``, ``temp``, ``supply`` and ``mismatch`` benches judge steady figures, so each transient
starts from the operating point with EN high and reads CKV over 0.3 µs after 0.3 µs. The start from
EN belongs to the ``wake`` and ``startup`` benches. Every transient of the core but those two uses
trapezoidal integration with trtol = 1, reltol = 2e-3 and no step limit (design failures, section
6.6). Every frequency and settling measurement fails its run when a period between rising edges lies
more than 25 % from the median of its window, so a dropped or doubled edge cannot become a figure
(design failures, section 6.7).

The benches' settings were checked against a run with a 20 ps step limit at reltol = 1e-4 at every
corner where a row runs, with ``make step-check`` (the ``step_check`` bench, ``signoff sim`` at commit
c613a17, the generator, sensing stage and follower extracted). The next table gives the
largest difference of the three shifts and the slope of each run.

.. list-table:: Benches' settings against a 20 ps step
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Largest difference (%)
     - Largest difference (mV of threshold)
     - Slope, bench settings (%/mV)
     - Slope, 20 ps step (%/mV)
   * - tt
     - +0.22
     - +0.23
     - 0.936
     - 0.935
   * - slow
     - +0.15
     - +0.23
     - 0.638
     - 0.638
   * - fast
     - -0.20
     - -0.31
     - 0.638
     - 0.634
   * - sf
     - -0.27
     - -0.89
     - 0.309
     - 0.306
   * - fs
     - +0.25
     - +0.46
     - 0.533
     - 0.537

The settings read within 0.3 % of the fine run at every corner, at most 0.89 mV of threshold at sf,
where the slope is lowest, and the slope within 0.004 %/mV.

The clean-clone CI run took 1592 s at commit aa18209, before the period check, the step check and
the nine-stage VCO, and 1406 s at commit b95f1fd on this machine's 8 cores. In the latter the longest
run was ``convert`` at fast (656 s), and the runs took 130 min of one ngspice thread in all, taken
from the file times of each run folder, against 150 min, so that a 2-core machine finishes within
CI's 120 minutes. The clean-clone run of commit a863438, after a change of figure names only, gave
the same figures in 1362 s, with ``convert`` at fast the longest run (662 s) and 132 min in all.

The clean-clone CI run of section 5 (commit b5eb2cb) took 3378 s on this machine's 8 cores, with 306
min of user CPU time (``time``). The runs of ``signoff/ilivet.toml`` took 303 min of ngspice threads,
from the file times of each run folder with ``read``'s two side-by-side conversions counted twice:
``convert`` 67 min (20.6, 22.2 and 24.3 min at tt, slow and fast), ``mismatch`` 61 min for its 30
samples, ``read`` 46, ``wake`` 27, the planted faults 26, ``model`` 26, ``supply`` 21 and ``temp`` 18
min. Those of the other five configurations took 27 min, 24 of them the three ``wake_cold`` runs. This
misses both budgets, 30 min of wall time and 150 min of runs, by about two times, and every conversion
is over the 15 minutes a run should take. The conversions and the 30 samples are set by locked rows.
At commit d04916c the same run took 4351 s and 464 min of ngspice threads, with conversions of 33.9 to
39.2 min, and the conversion deck was not slower with the then new blocks: 6 µs of it took 432 s with
the sensing stage and follower of commit 47ecdaf and 416 s with those of commit 4554ad0 on the same
loaded machine, and 3.5 µs took 199 s alone, against 63 s on the machine of commit 9daf348 with the
seven-stage ring (design failures, section 6.6). ``convert`` and ``read`` may run 60 minutes before
signoff stops them (design failures, section 6.8).

The noise of the clocked circuit is not yet estimated. ngspice has no periodic noise analysis and its
devices are silent in transient, so the estimate will come from ``.noise``.

7.1 Start-up faults
-------------------

The two planted start-up faults are slips in the generator's layout table, so they reach the
extracted netlist that every core bench simulates. In ``startup_open`` the kick device's drain is drawn
on a net of its own instead of VBP. In ``kick_held`` the four detector drains are drawn on a net of
their own instead of KICK. The next table gives the ``startup`` figure of a clean copy and of each
patched copy at commit 12b7e1a, from ``signoff sim`` after ``make layout``, with the generator and the
sensing stage extracted. A case that does not start as designed is given the rest of the run after
its supply or EN is final, 109 µs at most.

.. list-table:: Start-up bench with and without the faults
   :header-rows: 1
   :widths: 16 10 10 10 54

   * - Copy
     - tt (µs)
     - slow (µs)
     - fast (µs)
     - Cases that start
   * - clean
     - 0.864
     - 1.141
     - 0.692
     - All three, with KICK at 10 to 24 mV and 43 to 56 mV across RS
   * - startup_open
     - 109
     - 109
     - 109
     - The supply ramps of 1 µs, and of 100 µs at tt and fast. With EN rising after the supply the
       generator stays at zero current at every corner
   * - kick_held
     - 109
     - 109
     - 109
     - None. KICK stays at VDD and the generator and sensing stage draw 66 µA at tt

7.2 Planted faults
------------------

Each planted fault is a patch that signoff's faults check applies to a copy of the project, and the
row or check that it aims at must then fail. The next table gives the five faults and their result in
the clean-clone CI run of section 5.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 16 46 14 24

   * - Fault
     - Slip
     - Aimed at
     - Result
   * - startup_open
     - The start-up kick's drain drawn on a net of its own in the generator's layout
     - startup
     - caught, startup 109 µs at every corner
   * - kick_held
     - The detector drains drawn on a net of their own, so the kick is never released
     - startup
     - caught, startup 109 µs at every corner
   * - centroid_cross
     - A finger of pair A drawn with its drain on VA, breaking the common centroid
     - LVS of ilivet_sense
     - caught, LVS finds 13 nfets in the layout against 12 (parallel ones as one)
   * - vco_on_va
     - The VCO's converter input wired to VA in place of PSENSE in the core, so the follower is
       bypassed while the blocks that the model is fitted from are unchanged
     - model_agreement
     - caught, model error 60 to 261 %
   * - counter_wraps
     - The saturation term dropped from the counter's enable, so the count wraps past 4095
     - logic_bench
     - caught, 7 failed checks

8. Integration
==============

8.1 Conversion protocol
-----------------------

A conversion is started by holding START high for one CLK cycle. The logic samples it on a rising
edge of CLK, raises EN on that edge and ignores START until the conversion is done. COUNT and OVF read
zero from that edge until DONE rises, 1059 CLK cycles after it (21.18 µs at 50 MHz). DONE then stays
high and COUNT and OVF are held until the next START. If START is held high, the next conversion
starts on the cycle after DONE rises, so DONE is high for one cycle only. RST_N clears every output at
once, in any state, and a conversion can be started on the third CLK edge after its release.

A controller that converts one site after another reads 47 sites each millisecond. Sites with their
own logic can be started together, and the analog blocks of an idle site draw leakage only (row
idle).

8.2 Reading a count
-------------------

The count is the number of CK4 rising edges in 1000 CLK cycles, so it is f(CKV) × 20 µs / 4 at a
50 MHz clock, and it rises with the pair's threshold. It is untrimmed. The pair's own corner shift is
read as signal, so a site is compared with its own reference count or converted through its slope,
and the count at zero shift differs between corners as section 5 shows. The prescaler has no reset,
so its starting phase moves a count by at most one edge.

The next table gives the count to expect, from the clean-clone CI run of section 5. The count at
zero shift comes from whole conversions on transistors (row conversion), and the counts per mV from
the model at each corner (row model_counts) and from whole conversions at tt (row reading).

.. list-table:: Expected count
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Count at 0 mV (schematic VCO and prescaler, other blocks extracted)
     - 1064
     - 1384
     - 991
   * - Counts per mV, model
     - 9.70
     - 9.52
     - 5.95
   * - Counts per mV, whole conversions
     - 9.60
     - not run
     - not run

At sf and fs no conversion is run. From the ``shift`` bench's CKV at 0 mV in the same run (108.3 and
374.8 MHz), a count would be about 540 and 1870, and from its -30 to +30 mV secant the counts per mV
about 2.1 and 11.

OVF is set when the counter saturates at 4095. The VCO's frequency is held below 818 MHz over the
reading range at every corner (row vco_fmax), so a count of 4095 is not reached there, and OVF marks
a ring that ran far above its range. A ring that stops inside the window leaves COUNT two below the
edges that it gave before it stopped, because the closing edges of the window's two-flop
synchroniser never arrive. DONE still rises on time, so a stopped ring is seen as a count below the
site's reference.
