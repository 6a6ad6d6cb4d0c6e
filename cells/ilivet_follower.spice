* ------------------------------------------------------------------------------
* ilivet_follower.spice   Degenerated inverted follower with folded output
* ------------------------------------------------------------------------------

.subckt ilivet_follower VDD VSS EN VA PSENSE

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* local inverter, long to keep every non-sensing device at L >= 1 um
xpen  ENB    EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xnen  ENB    EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=1 ad=0.145 as=0.145 pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* NF: thick-oxide 8/4, whose gate drop of about 0.86 V at 0.9 uA takes up VA's
* level above the lvt level shift. A thin-oxide nfet_01v8 would need a strong-
* inversion overdrive whose 1/gm leaves no room for the gain.
xnf   FD     VA   FS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32  as=2.32  pd=16.58  ps=16.58
* RS: 77.75 um in three pieces, degenerates NF so that its current stays near linear in VA
xrs0  FS     RS1  VSS sky130_fd_pr__res_high_po_0p35 l=25.92
xrs1  RS1    RS2  VSS sky130_fd_pr__res_high_po_0p35 l=25.92
xrs2  RS2    VSS  VSS sky130_fd_pr__res_high_po_0p35 l=25.91

* ------------------------------------------------------------------------------
* Fold
* ------------------------------------------------------------------------------
* The output current is folded onto an nfet sink, so that PSENSE can fall to
* 0.1 V at the slow corner without starving NF.
* PM1, PM2: unit pfet mirror of 4/4 units, twice the 8/1 units' area at an eighth
* of their W/L, which halves their gm/I and their share of the mismatch, and
* keeps NF's drain 0.16 V in saturation at slow
xpm1  FD     FD   VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=4 ad=1.16  as=1.16  pd=8.58   ps=8.58
xpm2  FN     FD   VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=4 ad=1.16  as=1.16  pd=8.58   ps=8.58
* NM1, NM2: ratio 2 from 4/4 units, in moderate inversion for matching, with the
* sink's saturation voltage still under PSENSE's lowest level at slow
xnm1  FN     FN   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4 ad=1.16  as=1.16  pd=8.58   ps=8.58
xnm2a PSENSE FN   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4 ad=1.16  as=1.16  pd=8.58   ps=8.58
xnm2b PSENSE FN   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4 ad=1.16  as=1.16  pd=8.58   ps=8.58
* CK: gate on EN, lifts FN above its level at wake, so the sink pulls PSENSE
* down early. ENB and FD fall at wake and their wiring pulled FN 0.25 V below
* VSS in the drawn cell, which delayed the sink by 0.2 us.
xck   FN     EN   FN  VSS sky130_fd_pr__nfet_01v8 w=8    l=4 ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* PL gives PSENSE the drop of a long pfet diode, which the converter's pfet
* tracks. Ten 20/1 units keep it in weak inversion, 0.88 V at tt, to leave room at slow.
xpl0  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl1  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl2  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl3  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl4  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl5  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl6  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl7  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl8  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xpl9  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
* RL: 157.35 um in five pieces, sets the follower gain near 2 against RS
xrl0  PD     RL1    VSS sky130_fd_pr__res_high_po_0p35 l=31.47
xrl1  RL1    RL2    VSS sky130_fd_pr__res_high_po_0p35 l=31.47
xrl2  RL2    RL3    VSS sky130_fd_pr__res_high_po_0p35 l=31.47
xrl3  RL3    RL4    VSS sky130_fd_pr__res_high_po_0p35 l=31.47
xrl4  RL4    PSENSE VSS sky130_fd_pr__res_high_po_0p35 l=31.47

* ------------------------------------------------------------------------------
* Off state
* ------------------------------------------------------------------------------
* switches, minimum long size
xoffo PSENSE EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xoffd FD     EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xoffn FN     ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends ilivet_follower
