* ------------------------------------------------------------------------------
* ilivet_vco.spice   PBias converter and gated current-starved ring
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Starved inverter stage
* ------------------------------------------------------------------------------
.subckt ilivet_vco_stage VDD VSS IN OUT NBIAS PBIAS
xsp  HIGH  PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=1   ad=1.74  as=1.74  pd=12.58 ps=12.58 $ as P2, wide for headroom at 1.62 V
xip  OUT   IN    HIGH  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch, load is the ring's speed
xin  OUT   IN    LOW   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch
xsn  LOW   NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=1   ad=0.435 as=0.435 pd=3.58  ps=3.58  $ 2 x N3
.ends ilivet_vco_stage

* ------------------------------------------------------------------------------
* Starved NAND stage, EN pulls the output high unstarved
* ------------------------------------------------------------------------------
.subckt ilivet_vco_nand VDD VSS IN EN OUT NBIAS PBIAS
xsp  HIGH  PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=1   ad=1.74  as=1.74  pd=12.58 ps=12.58 $ as in the inverter stage
xip  OUT   IN    HIGH  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch
xep  OUT   EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stop device, minimum
xin  OUT   IN    MID   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch
xen  MID   EN    LOW   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ doubled, keeps the series pair near one switch
xsn  LOW   NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=1   ad=0.435 as=0.435 pd=3.58  ps=3.58  $ as in the inverter stage
.ends ilivet_vco_nand

* ------------------------------------------------------------------------------
* VCO
* ------------------------------------------------------------------------------
.subckt ilivet_vco VDD VSS EN PSENSE CKV

* enable inverter
xenp ENB    EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ drives stop and idle gates only
xenn ENB    EN     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum

* converter
* MP runs near the density of the follower's load so that their VSG track.
* Its body is its source, which removes the body effect from the few hundred
* mV that RS gets.
xrs  VDD    SOURCE VSS    sky130_fd_pr__res_high_po_0p35 l=150                                         $ 150 k, 1.4 uA at VDD-PSENSE 1.2 V
xmp  CONV   PSENSE SOURCE SOURCE sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8  as=5.8   pd=40.58 ps=40.58 $ 20/1, near PL's density, about 20 fF on PSENSE
xrf  VDD    CONV   VSS    sky130_fd_pr__res_high_po_0p35 l=1600                                        $ 1.6 M floor, holds f at the low end
xn1  CONV   CONV   TAIL   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ converter diode, smallest long device
xn2  PBIAS  CONV   TAIL   VSS sky130_fd_pr__nfet_01v8 w=2.1  l=1   ad=0.609 as=0.609 pd=4.78  ps=4.78  $ 5 x N1
xtl  TAIL   EN     VSS    VSS sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ shared by N1 and N2, so its drop keeps their ratio

* starve biases
xp2  PBIAS  PBIAS  VDD    VDD sky130_fd_pr__pfet_01v8 w=6    l=1   ad=1.74  as=1.74  pd=12.58 ps=12.58 $ one stage device, its current settles PBIAS
xp3  NBIAS  PBIAS  VDD    VDD sky130_fd_pr__pfet_01v8 w=3    l=1   ad=0.87  as=0.87  pd=6.58  ps=6.58  $ half of P2
xn3  NBIAS  NBIAS  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1   ad=0.218 as=0.218 pd=2.08  ps=2.08  $ half a stage device

* idle levels
* CONV is held at VDD while EN is low, so that on enable N2 starts at full
* drive and slews PBIAS, and through P3 NBIAS, well past the diode currents.
xcup CONV   EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum long
xpup PBIAS  EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum long
xndn NBIAS  ENB    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum long

* ring
xs0  VDD VSS RING8 EN RING0 NBIAS PBIAS ilivet_vco_nand
xs1  VDD VSS RING0    RING1 NBIAS PBIAS ilivet_vco_stage
xs2  VDD VSS RING1    RING2 NBIAS PBIAS ilivet_vco_stage
xs3  VDD VSS RING2    RING3 NBIAS PBIAS ilivet_vco_stage
xs4  VDD VSS RING3    RING4 NBIAS PBIAS ilivet_vco_stage
xs5  VDD VSS RING4    RING5 NBIAS PBIAS ilivet_vco_stage
xs6  VDD VSS RING5    RING6 NBIAS PBIAS ilivet_vco_stage
xs7  VDD VSS RING6    RING7 NBIAS PBIAS ilivet_vco_stage
xs8  VDD VSS RING7    RING8 NBIAS PBIAS ilivet_vco_stage

* stop levels
* With EN low the NAND holds RING0 high and each node below is held at the
* level that the stopped ring gives it, so no device fights another.
xf1  RING1  ENB    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, small load on the ring
xf2  RING2  EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xf3  RING3  ENB    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xf4  RING4  EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xf5  RING5  ENB    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xf6  RING6  EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xf7  RING7  ENB    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xf8  RING8  EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum

* output buffer
xb1p TAP    RING8  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ small, slow ring edge draws little
xb1n TAP    RING8  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xb2p CKV    TAP    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ x2, drives the prescaler input
xb2n CKV    TAP    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ x2

.ends ilivet_vco
