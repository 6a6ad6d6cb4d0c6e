* ------------------------------------------------------------------------------
* ilivet_vco.spice   Converter and current-fed ring with level shifter
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Ring stage
* ------------------------------------------------------------------------------
* The pfet sits in its own well on VR, so the ring's thresholds never see VDD.
.subckt ilivet_vco_stage VR VSS IN OUT
xp   OUT   IN    VR    VR  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ twice the nfet for equal edges
xn   OUT   IN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ short, a long ring needs more VR than slow leaves
.ends ilivet_vco_stage

* ------------------------------------------------------------------------------
* Shifter driver
* ------------------------------------------------------------------------------
.subckt ilivet_vco_driver VR VSS IN OUT
xp   OUT   IN    VR    VR  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drives an 8 um shifter gate
xn   OUT   IN    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends ilivet_vco_driver

* ------------------------------------------------------------------------------
* Tap buffer
* ------------------------------------------------------------------------------
.subckt ilivet_vco_tap VR VSS IN OUT
xp   OUT   IN    VR    VR  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ two stage loads on the ring
xn   OUT   IN    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends ilivet_vco_tap

* ------------------------------------------------------------------------------
* VCO
* ------------------------------------------------------------------------------
.subckt ilivet_vco VDD VSS EN VBP PSENSE CKV

* enable inverter
xenp ENB    EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26  ps=2.26
xenn ENB    EN     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

* converter
* Five degenerated pfet units feed the ring's rail VR directly. Each body is
* its own source. MP runs at several times PL's density, and the PTAT part of
* that VSG difference takes current off as the die warms, against the ring
* and the floor, which both speed up.
xrsa  VDD    SRCA   VSS    sky130_fd_pr__res_high_po_0p35 l=80            $ 80 k
xmpa  VR     PSENSE SRCA   SRCA   sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xrsb  VDD    SRCB   VSS    sky130_fd_pr__res_high_po_0p35 l=80            $ 80 k
xmpb  VR     PSENSE SRCB   SRCB   sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xrsc  VDD    SRCC   VSS    sky130_fd_pr__res_high_po_0p35 l=80            $ 80 k
xmpc  VR     PSENSE SRCC   SRCC   sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xrsd  VDD    SRCD   VSS    sky130_fd_pr__res_high_po_0p35 l=80            $ 80 k
xmpd  VR     PSENSE SRCD   SRCD   sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xrse  VDD    SRCE   VSS    sky130_fd_pr__res_high_po_0p35 l=80            $ 80 k
xmpe  VR     PSENSE SRCE   SRCE   sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58

* floor
* Nine 2/1 pfets and one 0.5/0.5 on VBP hold the frequency above 100 MHz at
* sf, -30 mV, where the converter carries little and the supply bleed below
* takes its share. More floor lowers the slope at sf and adds PTAT drift. At
* sf (fmin, slope): two 1/0.5 in place of the 0.5/0.5 gave 129.9 MHz and
* 0.229 %/mV, a 0.64/0.5 104.5 MHz and 0.300 %/mV, none 87.4 MHz and
* 0.367 %/mV. The 18 um2 of gate on VBP still lets wake settle within 1 us at
* fast.
xfla  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xflb  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xflc  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xfld  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xfle  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xflf  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xflg  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xflh  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xfli  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias only, not a ratio
xflj  VR     VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ trims fmin at sf, L = 0.5 still long-channel

* rail
* EN low empties VR, so the stopped ring and the drivers sit at VSS
xoff VR     ENB    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum long
xdec VSS    VR     VSS    VSS    sky130_fd_pr__nfet_01v8 w=5    l=5    ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 0.2 pF, smooths the stage currents

* supply bleed
* The follower lets VDD - PSENSE grow with the supply, which raises the
* reading by 12.5 mV over 1.62 to 1.98 V at slow. Four 0.42/8 nfets in series
* with their gates on EN take 1.2 to 2.1 uA off VR as VDD rises (slow), so the
* ring slows 2.9 % over the range at a fixed converter input and cancels part
* of it. A square law is steepest where VT is highest, as the follower's term
* is. At sf, where the slope is lowest, it over-corrects (14.6 mV).
xbl0 BL0    EN     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 32 um in all: a fraction of the ring current
xbl1 BL1    EN     BL0    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as xbl0
xbl2 BL2    EN     BL1    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as xbl0
xbl3 VR     EN     BL2    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as xbl0

* ring
xs0  VR VSS RING8 RING0  ilivet_vco_stage
xs1  VR VSS RING0 RING1  ilivet_vco_stage
xs2  VR VSS RING1 RING2  ilivet_vco_stage
xs3  VR VSS RING2 RING3  ilivet_vco_stage
xs4  VR VSS RING3 RING4  ilivet_vco_stage
xs5  VR VSS RING4 RING5  ilivet_vco_stage
xs6  VR VSS RING5 RING6  ilivet_vco_stage
xs7  VR VSS RING6 RING7  ilivet_vco_stage
xs8  VR VSS RING7 RING8  ilivet_vco_stage

* tap drivers
* Two inverters on VR square one tap and give the shifter both phases, so the
* ring carries one small load and the shifter's inputs swing the whole of VR.
xd1  VR VSS RING8 DRIVE  ilivet_vco_tap
xd2  VR VSS DRIVE DRIVEB ilivet_vco_driver

* level shifter
* The nfets must overpower the cross-coupled pfets with only VR on their gates
* (0.7 V at ff, 70 C). EN low holds SHIFTB low, so the pair never floats
* between the rails while the ring is stopped.
xla  SHIFT  DRIVEB VSS    VSS    sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ ratio against the pfet at ff
xlb  SHIFTB DRIVE  VSS    VSS    sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ as xla
xlc  SHIFT  SHIFTB VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ rises in time at ss 520 MHz, still overpowered at ff 0.7 V
xld  SHIFTB SHIFT  VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ as xlc
xlk  SHIFTB ENB    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ idle clamp, minimum

* output buffer
xb1p TAP    SHIFT  VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xb1n TAP    SHIFT  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xb2p CKV    TAP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ drives the prescaler input
xb2n CKV    TAP    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

.ends ilivet_vco
