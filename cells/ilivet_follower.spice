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
* NF: thick-oxide 8/4, whose gate drop of 0.88 V at 0.87 uA (tt, 0 mV) takes up
* VA's level above the lvt level shift. A thin-oxide nfet_01v8 would need a strong-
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
* 0.18 V at slow, +30 mV without starving NF.
* PM1, PM2: unit pfet mirror of 8/1 units. 4/4 units here and in NM would cut
* their share of the mismatch by 1/sqrt(2), but their gate area on FD and FN
* took wake to 0.979 us at tt, -30 mV in the drawn cell, against 0.747 us with
* these (design failures, section 3.14)
xpm1  FD     FD   VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
xpm2  FN     FD   VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
* NM1, NM2: ratio 2 from 8/1 units; the sink keeps 123 mV of saturation at slow, +30 mV
xnm1  FN     FN   VSS VSS sky130_fd_pr__nfet_01v8 w=8    l=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
xnm2a PSENSE FN   VSS VSS sky130_fd_pr__nfet_01v8 w=8    l=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
xnm2b PSENSE FN   VSS VSS sky130_fd_pr__nfet_01v8 w=8    l=1 ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* PL gives PSENSE the drop of a pfet diode, which the converter's pfet tracks.
* Ten 10/0.5 units keep the 20/1 units' W/L and density, weak inversion, with
* a quarter of their gate area on PD, so the sink slews PD down at wake in time;
* the shorter L lifts PSENSE about 35 mV, 0.683 V at tt, which leaves the sink
* its room at slow. L = 0.5 um is the kit's long-channel length.
xpl0  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl1  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl2  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl3  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl4  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl5  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl6  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl7  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl8  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xpl9  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
* RL: 157.35 um in five pieces, sets the follower gain near 2 against RS
xrl0  PD     RL1    VSS sky130_fd_pr__res_high_po_0p35 l=31.47
xrl1  RL1    RL2    VSS sky130_fd_pr__res_high_po_0p35 l=31.47
xrl2  RL2    RL3    VSS sky130_fd_pr__res_high_po_0p35 l=31.47
xrl3  RL3    RL4    VSS sky130_fd_pr__res_high_po_0p35 l=31.47
xrl4  RL4    PSENSE VSS sky130_fd_pr__res_high_po_0p35 l=31.47

* ------------------------------------------------------------------------------
* Wake kick
* ------------------------------------------------------------------------------
* The fold's nodes start from the rails at EN, and NF alone would slew them on
* about a quarter of a microamp at ff, 0 C, -30 mV. The kick pulls FD down
* from EN until PL conducts, so each node settles from its overdriven side.
* KB latches once set, so the kick acts once a wake and is off after it.
* detector: one PL unit, carries a tenth of PL's current
xkd   KB     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
* hold: weak, so that the reset overpowers it as EN falls
xkh   KB     KF   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xkr   KB     ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xkip  KF     KB   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xkin  KF     KB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=1 ad=0.145 as=0.145 pd=1.58   ps=1.58
* kick: 0.42/8, a few uA into FD; EN's switch keeps it open while idle
xkk   FD     KF   KS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xks   KS     EN   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Off state
* ------------------------------------------------------------------------------
* switches, minimum long size
xoffo PSENSE EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xoffd FD     EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xoffn FN     ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends ilivet_follower
