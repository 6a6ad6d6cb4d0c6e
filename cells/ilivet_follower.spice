* ------------------------------------------------------------------------------
* ilivet_follower.spice   Degenerated inverted follower with folded output
* ------------------------------------------------------------------------------

.subckt ilivet_follower VDD VSS EN VA PSENSE

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* local inverter
xpen  ENB    EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xnen  ENB    EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* NF: four 0.42/12 units in moderate inversion, whose gate drop takes up VA's
* level. Near their zero-temperature point the current falls 2 to 6 % over
* 0 to 70 C, so PSENSE rises with PL's falling drop, against the ring, which
* speeds up as the die warms.
xnf0  FD     VA   FS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xnf1  FD     VA   FS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xnf2  FD     VA   FS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xnf3  FD     VA   FS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* RS: 120 um in three pieces, degenerates NF so that its gain moves less with
* its overdrive over the corners
xrs0  FS     RS1  VSS sky130_fd_pr__res_high_po_0p35 l=40
xrs1  RS1    RS2  VSS sky130_fd_pr__res_high_po_0p35 l=40
xrs2  RS2    VSS  VSS sky130_fd_pr__res_high_po_0p35 l=40

* ------------------------------------------------------------------------------
* Fold
* ------------------------------------------------------------------------------
* The output current is folded onto an nfet sink, so that PSENSE can fall to
* 0.14 V at slow, +30 mV without starving NF.
* PM1, PM2: unit pfet mirror of 8/2 units. They set most of the follower's
* share of the mismatch spread, 3.68 mV sigma on the mismatch bench at tt
* against 5.40 mV with 8/1 units. The kick drives FD at wake.
xpm1  FD     FD   VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=2  ad=2.32   as=2.32   pd=16.58  ps=16.58
xpm2  FN     FD   VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=2  ad=2.32   as=2.32   pd=16.58  ps=16.58
* NM1, NM2: ratio 3 from 4/4 units. PSENSE follows VDD, and the sink's drain
* conductance moves its current with the supply, so the units are long. 8/4
* units doubled FN's gate area, which the kick must charge at wake.
xnm1  FN     FN   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnm2a PSENSE FN   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnm2b PSENSE FN   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnm2c PSENSE FN   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=4  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* PL gives PSENSE the drop of a pfet diode, which the converter's pfet tracks.
* Twenty 10/0.5 units, weak inversion at the kit's long-channel length.
xpl0  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl1  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl2  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl3  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl4  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl5  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl6  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl7  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl8  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl9  PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl10 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl11 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl12 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl13 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl14 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl15 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl16 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl17 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl18 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xpl19 PD     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
* RL: 180 um in five pieces, sets the gain against RS and NF
xrl0  PD     RL1    VSS sky130_fd_pr__res_high_po_0p35 l=36
xrl1  RL1    RL2    VSS sky130_fd_pr__res_high_po_0p35 l=36
xrl2  RL2    RL3    VSS sky130_fd_pr__res_high_po_0p35 l=36
xrl3  RL3    RL4    VSS sky130_fd_pr__res_high_po_0p35 l=36
xrl4  RL4    PSENSE VSS sky130_fd_pr__res_high_po_0p35 l=36

* ------------------------------------------------------------------------------
* Wake kick
* ------------------------------------------------------------------------------
* The fold's nodes start from the rails at EN, and NF alone would slew them on
* about a tenth of a microamp at sf, -30 mV. The kick pulls FD down from EN
* until PL conducts, so each node settles from its overdriven side. KB latches
* once set, so the kick acts once a wake and is off after it.
* detector: four PL units, carry a fifth of PL's current into KB
xkda  KB     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xkdb  KB     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xkdc  KB     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
xkdd  KB     PD   VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
* hold: weak, so that the reset overpowers it as EN falls
xkh   KB     KF   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xkr   KB     ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* inverter: weak pull-up, so that KF flips with KB at 0.60 to 0.70 V
xkip  KF     KB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xkin  KF     KB   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* kick: 0.42/4, several uA into FD; EN's switch keeps it open while idle
xkk   FD     KF   KS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xks   KS     EN   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Off state
* ------------------------------------------------------------------------------
* switches, minimum long size
xoffo PSENSE EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffd FD     EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffn FN     ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends ilivet_follower
