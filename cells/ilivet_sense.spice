* ------------------------------------------------------------------------------
* ilivet_sense.spice   Threshold sensing stage with the short pair
* ------------------------------------------------------------------------------

.subckt ilivet_sense VDD VSS EN VBP VCAS VA

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* local inverter, long to keep every non-sensing device at L >= 1 um
xpen  ENB  EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xnen  ENB  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Mirrors
* ------------------------------------------------------------------------------
* Every pfet copy is the generator's 4/2 unit and every sink the 4/2 NB unit,
* repeated, because the kit's width bins make a wider device no true multiple.
* P2: two units into VA, one each for pair A and pair B
xp2a  VA   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp2b  VA   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* PL: one unit into the level-shift diode
xpl   GA   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* PB, NB: one unit to bias the sink
xpb   NB   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnb   NB   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* NS: two units, pair B's current plus the level-shift current
xnsa  S1   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnsb  S1   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Cascode and level shift
* ------------------------------------------------------------------------------
* N3: same density as NC1 in the generator, so that it stays saturated
xn3   VA   VCAS X   VSS sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* NL: 10/2 in weak inversion at one unit lifts S1 back by one long-device drop.
* Its density sets VA near 0.75 V, where the follower keeps its range at slow.
xnl   GA   GA   S1  VSS sky130_fd_pr__nfet_01v8 w=10   l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Sensing pair
* ------------------------------------------------------------------------------
* Pair B, a diode from VA, and pair A, the cascoded sink whose gate is lifted
* by NL, carry fixed currents, so their drops add and dVA/dVth is 1 + nB/nL,
* about 1.95. Each device is two 0.42/0.15 fingers, the kit's minimum length.
xpa1  X    GA   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpa2  X    GA   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpb1  VA   VA   S1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpb2  VA   VA   S1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Loop compensation
* ------------------------------------------------------------------------------
* CC: nfet gate on VA, about 130 fF in inversion, makes VA the loop's dominant
* pole for 60 degrees of margin at slow, +30 mV
xcc   VSS  VA   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Off state
* ------------------------------------------------------------------------------
* VA is parked at VSS, because any level above it would need a current. The
* generator's start-up kick recharges it within 10 ns, and VA then follows the
* generator's own settling.
xoffa VA   ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffb NB   ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffg GA   ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends ilivet_sense
