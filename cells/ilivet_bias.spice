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
* The core current is n*UT*ln(4)/RS, set by two long nfets in weak inversion
* (about 0.43 uA at tt). Its loop gain is near 0.42 at every corner.
* N1: 5/1, about 90 nA per square, so the pair of replicas stays in weak inversion
xn1   VN   VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* N2: four N1 units for the ln(4) term; L = 1 keeps VN's pole fast for the wake budget
xn2a  VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2b  VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2c  VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xn2d  VBP  VN   VR  VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* RS: 110 um gives 50 mV across it at tt
xrs   VR   VSS  VSS sky130_fd_pr__res_high_po_0p35 l=110

* mirror pair, 4/2 so that VBP leaves P2 and N2 saturated at 1.62 V
xp0   VN   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp1   VBP  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58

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
* KICK is pulled up while the core carries no current and then pulls VBP down.
* Once VN rises, XNK overpowers the pull-up and KICK falls near VSS.
* pull-up: 0.42/15, about 0.7 uA, the weakest pfet that the ss models accept
xpk   KICK ENB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* detector: four N1 units, about 1.7 uA capacity against the pull-up
xnka  KICK VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xnkb  KICK VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xnkc  KICK VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xnkd  KICK VN   VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* kick: narrow and long, a weak pull on VBP that lets go as soon as KICK falls
xst   VBP  KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Off state
* ------------------------------------------------------------------------------
* switches, minimum long size, leakage below 0.2 nA at ff 70 C
xoffp VBP  EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffn VN   ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffc VCAS ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffk KICK ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends ilivet_bias
