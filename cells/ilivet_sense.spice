* ------------------------------------------------------------------------------
* ilivet_sense.spice   Threshold sensing stage with the short pair
* ------------------------------------------------------------------------------

.subckt ilivet_sense VDD VSS EN VBP VCAS VA

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* local inverter
xpen  ENB  EN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xnen  ENB  EN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Mirrors
* ------------------------------------------------------------------------------
* Every pfet copy is the generator's 4/2 unit and every sink the 7/2 NB unit,
* repeated, because the kit's width bins make a wider device no true multiple.
* P2: two units into VA, one each for pair A and pair B
xp2a  VA   VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp2b  VA   VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* PL: one unit into the level-shift diode
xpl   GA   VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* PB, NB: one unit to bias the sink. S1 sits only 73 mV above VSS at sf,
* -30 mV, where NS is close to triode, so NB must copy at NS's own drain
* voltage rather than merely near it.
xpb   NB   VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnb   NBD  NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=7    l=2    ad=2.03   as=2.03   pd=14.58  ps=14.58
* NX: gate on GA, so NBD follows S1 through every corner and offset. It has
* one unit more than NL, which puts NBD about 5 mV above S1. With NBD below S1
* the sink has a second operating point, NB near VDD and S1 at VSS, which the
* operating-point solver found once NX's threshold sat 12 mV above NL's.
xnx0  NB   GA   NBD  VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnx1  NB   GA   NBD  VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnx2  NB   GA   NBD  VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnx3  NB   GA   NBD  VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnx4  NB   GA   NBD  VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnx5  NB   GA   NBD  VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
* NS: two units, pair B's current plus the level-shift current. NB's and GA's
* gate areas race at wake. Smaller units let NB run ahead and pull S1 down,
* larger ones let GA overshoot and drop VA to VSS. With the 7/2 unit VA
* settles within 0.22 us at every corner on the schematic, where 5/2 took
* 0.28 us at slow and 10/2 took 0.39 us at sf.
xnsa  S1   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=7    l=2    ad=2.03   as=2.03   pd=14.58  ps=14.58
xnsb  S1   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=7    l=2    ad=2.03   as=2.03   pd=14.58  ps=14.58

* ------------------------------------------------------------------------------
* Cascode and level shift
* ------------------------------------------------------------------------------
* N3: same density as NC1 in the generator, so that it stays saturated
xn3   VA   VCAS X    VSS sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* NL: five 10/0.5 units in weak inversion at one unit. GA charges from VSS at
* wake through PL alone, and its gate area with NX's sets VA's settling, so a
* larger NL lifts S1 only at the cost of wake time. Six units, with seven NX
* and 6/2 sink units, took 0.29 us at slow.
xnl0  GA   GA   S1   VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnl1  GA   GA   S1   VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnl2  GA   GA   S1   VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnl3  GA   GA   S1   VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xnl4  GA   GA   S1   VSS sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Sensing pair
* ------------------------------------------------------------------------------
* Pair B, a diode from VA, and pair A, the cascoded sink whose gate is lifted
* by NL, carry fixed currents, so their drops add and dVA/dVth is 1 + nB/nL,
* about 1.95. Each device is two 0.42/0.15 fingers, the kit's minimum length.
xpa1  X    GA   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpa2  X    GA   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpb1  VA   VA   S1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpb2  VA   VA   S1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Loop compensation
* ------------------------------------------------------------------------------
* CC: nfet gate on VA makes VA the loop's dominant pole. NX's gate adds to
* GA's load, which left about 60 degrees of margin with a 4/4 CC. The 4/8 CC
* gives 65 degrees at slow on the drawn stage.
xcc   VSS  VA   VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Off state
* ------------------------------------------------------------------------------
* VA is parked at VSS, because any level above it would need a current. The
* generator's start-up kick recharges it within 10 ns, and VA then follows the
* generator's own settling.
xoffa VA   ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffb NB   ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffg GA   ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends ilivet_sense
