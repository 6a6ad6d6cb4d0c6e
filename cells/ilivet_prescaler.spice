* ------------------------------------------------------------------------------
* ilivet_prescaler.spice   Level restorer and ripple divide-by-4
* ------------------------------------------------------------------------------
* Every device is at L = 0.5 um, the kit's long-channel length (channel-length
* bench, tt), with 5/3 of the width of the L = 0.3 um cut that came before, so
* each keeps its W/L. The unit is 0.7/0.5 nfet and 1.4/0.5 pfet (x2 pfet).

* ------------------------------------------------------------------------------
* Toggle flip-flop, static, rising edge of CLOCK
* ------------------------------------------------------------------------------
* Clocked-inverter latches pass nothing while CLOCK and CLOCKB overlap, so the
* one-inverter skew between them cannot race the toggle loop. Each latch keeps
* its level through a clocked keeper, so a stopped clock floats no node.
.subckt ilivet_prescaler_toggle VDD VSS CLOCK CLOCKB Q

* master, open while CLOCK is low
xma1 MAP     Q       VDD     VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.5 ad=0.507 as=0.507 pd=4.08 ps=4.08 $ x1.25, master sets the speed at 1.62 V
xma2 MASTER  CLOCK   MAP     VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.5 ad=0.507 as=0.507 pd=4.08 ps=4.08 $ x1.25
xma3 MASTER  CLOCKB  MAN     VSS sky130_fd_pr__nfet_01v8 w=0.87 l=0.5 ad=0.252 as=0.252 pd=2.32 ps=2.32 $ x1.25
xma4 MAN     Q       VSS     VSS sky130_fd_pr__nfet_01v8 w=0.87 l=0.5 ad=0.252 as=0.252 pd=2.32 ps=2.32 $ x1.25
xmip MASTERB MASTER  VDD     VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ keeper only, unit
xmin MASTERB MASTER  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xmk1 MKP     MASTERB VDD     VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ keeper, unit
xmk2 MASTER  CLOCKB  MKP     VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xmk3 MASTER  CLOCK   MKN     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xmk4 MKN     MASTERB VSS     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit

* slave, open while CLOCK is high
xsa1 SAP     MASTER  VDD     VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ stacked pair, x2 pfet
xsa2 SLAVE   CLOCKB  SAP     VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ x2 pfet
xsa3 SLAVE   CLOCK   SAN     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xsa4 SAN     MASTER  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xsip Q       SLAVE   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ x2 pfet, drives the loop and the next stage
xsin Q       SLAVE   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xsk1 SKP     Q       VDD     VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ keeper, unit
xsk2 SLAVE   CLOCK   SKP     VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xsk3 SLAVE   CLOCKB  SKN     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xsk4 SKN     Q       VSS     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit

.ends ilivet_prescaler_toggle

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt ilivet_prescaler_inv VDD VSS IN OUT
xp   OUT     IN     VDD     VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ x2 pfet for equal edges
xn   OUT     IN     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
.ends ilivet_prescaler_inv

* ------------------------------------------------------------------------------
* Prescaler
* ------------------------------------------------------------------------------
.subckt ilivet_prescaler VDD VSS CKV CK4

* level restorer
* Two gain stages square the edges of CKV before they clock the first stage.
xr1p CLOCKB1 CKV    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ small input load on CKV
xr1n CLOCKB1 CKV    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
xr2p CLOCK1  CLOCKB1 VDD    VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ x1.5, drives four clock gates
xr2n CLOCK1  CLOCKB1 VSS    VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.304 as=0.304 pd=2.68 ps=2.68 $ x1.5

* divide by 2
xt1  VDD VSS CLOCK1 CLOCKB1 HALF ilivet_prescaler_toggle

* divide by 4
xi2  VDD VSS HALF   CLOCKB2 ilivet_prescaler_inv
xi3  VDD VSS CLOCKB2 CLOCK2 ilivet_prescaler_inv
xt2  VDD VSS CLOCK2 CLOCKB2 QUARTER ilivet_prescaler_toggle

* output buffer
xo1  VDD VSS QUARTER OUTB   ilivet_prescaler_inv
xo2p CK4     OUTB   VDD     VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ x2, drives the counter clock and wire
xo2n CK4     OUTB   VSS     VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ x2

.ends ilivet_prescaler
