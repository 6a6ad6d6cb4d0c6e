* ------------------------------------------------------------------------------
* ilivet_bias.spice   Self-biased replica current generator
* ------------------------------------------------------------------------------

.subckt ilivet_bias VDD VSS EN VBP VCAS

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* local inverter, long to keep every non-sensing device at L >= 1 um
xpen  ENB  EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xnen  ENB  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Replica core
* ------------------------------------------------------------------------------
* The unit current is n*UT*ln(4)/RS per core, set by two long nfets in weak
* inversion (about 0.43 uA at tt). Its loop gain is near 0.42 at every corner.
* The core is three copies in parallel, so VN and VBP carry three units of gm
* against the sensing stage's fixed four-unit load on VBP. One copy settled
* with a 107 ns tail at slow and three give 59 ns, which the wake needs.
* N1: 5/1, about 90 nA per square, so the replicas stay in weak inversion
xn1a  VN   VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn1b  VN   VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn1c  VN   VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* N2: four N1 units a core for the ln(4) term; L = 1 keeps VN's pole fast
xn2aa VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2ab VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2ac VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2ad VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2ba VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2bb VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2bc VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2bd VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2ca VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2cb VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2cc VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2cd VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* RS: one piece for the three cores. 35.99 um is a third of the 110 um of one
* core once the head and the end length are counted, within 0.12 % in current
* at every corner from 0 to 70 C.
xrs   VR   VSS  VSS sky130_fd_pr__res_high_po_0p35 l=35.99

* mirror pairs, 4/2 so that VBP leaves P2 and N2 saturated at 1.62 V
xp0a  VN   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp0b  VN   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp0c  VN   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp1a  VBP  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp1b  VBP  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp1c  VBP  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* unit copy of the core current
xpc   VCAS VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
* NC1: same density as N3, so N3's source sits one NC2 drop above VSS
xnc1  VCAS VCAS VZ  VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
* NC2: five NC1 units, so N3's source is near 0.45 V and N3 keeps 0.14 V at fast -30 mV
xnc2a VZ   VZ   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnc2b VZ   VZ   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnc2c VZ   VZ   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnc2d VZ   VZ   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnc2e VZ   VZ   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* KICK rests at VDD, so the kick pulls VBP down as soon as EN closes its source
* switch. A pull-up gated by ENB started from VSS, was pulled 0.3 V below it by
* its own channel charge at EN, and took 0.4 us to reach the kick's threshold
* at slow with the drawn wiring. KICK draws no current while EN is low, because
* VN is held at VSS and the kick's source is open.
* pull-up: 0.42/15, about 0.5 uA, the weakest pfet that the ss models accept
xpk   KICK VSS  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* detector: four N1 units, about 1.4 uA at slow against the pull-up
xnka  KICK VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xnkb  KICK VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xnkc  KICK VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xnkd  KICK VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* kick: 0.42/2, lets go 45 to 86 ns after EN in the drawn cell, while the core
* current peaks near 2.2 times its final value. A 0.42/4 kick settled 30 ns later.
xst   VBP  KICK KS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* source switch, opens the kick while EN is low
xsw   KS   EN   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Off state
* ------------------------------------------------------------------------------
* switches, minimum long size, leakage below 0.2 nA at ff 70 C
xoffp VBP  EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffn VN   ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffc VCAS ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends ilivet_bias
