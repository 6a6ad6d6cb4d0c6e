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
* Every pfet copy is the generator's 4/2 unit and every sink the 2/4 NB unit,
* repeated, because the kit's width bins make a wider device no true multiple.
* P2: two units into VA, one each for pair A and pair B
xp2a  VA   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp2b  VA   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* PL: one unit into the level-shift diode
xpl   GA   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* PB, NB: one unit to bias the sink. NX lifts NB's drain to about S1, the
* drain level of NS. With NB a plain diode the sink's drain sat about 0.45 V
* below NB's, and it copied 8 % low at L = 2 um and 5 % low at 4 um.
xpb   NB   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnb   NBD  NB   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
* NX: two lvt 10/1 units, which centre the pair split over the corners
xnx0  NB   NB   NBD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnx1  NB   NB   NBD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NS: two units, pair B's current plus the level-shift current. The 2/4 unit
* keeps NB's gate small, so that VA settles as fast as with the first cut's
* 4/2 units and a plain diode.
xnsa  S1   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xnsb  S1   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Cascode and level shift
* ------------------------------------------------------------------------------
* N3: same density as NC1 in the generator, so that it stays saturated
xn3   VA   VCAS X   VSS sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* NL: eight lvt 10/1 units in weak inversion at one unit lift S1 back by a
* drop about 0.16 V smaller than the first cut's 10/2 nfet_01v8, which keeps
* NS over 100 mV in saturation at fast, -30 mV.
xnl0  GA   GA   S1  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl1  GA   GA   S1  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl2  GA   GA   S1  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl3  GA   GA   S1  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl4  GA   GA   S1  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl5  GA   GA   S1  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl6  GA   GA   S1  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl7  GA   GA   S1  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
