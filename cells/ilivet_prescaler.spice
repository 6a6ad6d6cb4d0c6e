* ------------------------------------------------------------------------------
* ilivet_prescaler.spice   Level restorer and ripple divide-by-4
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Toggle flip-flop, static, rising edge of CLOCK
* ------------------------------------------------------------------------------
* Clocked-inverter latches pass nothing while CLOCK and CLOCKB overlap, so the
* one-inverter skew between them cannot race the toggle loop. Each latch keeps
* its level through a clocked keeper, so a stopped clock floats no node.
.subckt ilivet_prescaler_toggle VDD VSS CLOCK CLOCKB Q

* master, open while CLOCK is low
xma1 MAP     Q       VDD     VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.3 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ x1.25, master sets the speed at 1.62 V
xma2 MASTER  CLOCK   MAP     VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.3 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ x1.25
xma3 MASTER  CLOCKB  MAN     VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.3 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ x1.25
xma4 MAN     Q       VSS     VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.3 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ x1.25
xmip MASTERB MASTER  VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper only, minimum
xmin MASTERB MASTER  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmk1 MKP     MASTERB VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmk2 MASTER  CLOCKB  MKP     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmk3 MASTER  CLOCK   MKN     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmk4 MKN     MASTERB VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* slave, open while CLOCK is high
xsa1 SAP     MASTER  VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, x2 pfet
xsa2 SLAVE   CLOCKB  SAP     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x2 pfet
xsa3 SLAVE   CLOCK   SAN     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsa4 SAN     MASTER  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsip Q       SLAVE   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x2 pfet, drives the loop and the next stage
xsin Q       SLAVE   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsk1 SKP     Q       VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xsk2 SLAVE   CLOCK   SKP     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsk3 SLAVE   CLOCKB  SKN     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsk4 SKN     Q       VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

.ends ilivet_prescaler_toggle

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt ilivet_prescaler_inv VDD VSS IN OUT
xp   OUT     IN     VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x2 pfet for equal edges
xn   OUT     IN     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends ilivet_prescaler_inv

* ------------------------------------------------------------------------------
* Prescaler
* ------------------------------------------------------------------------------
.subckt ilivet_prescaler VDD VSS CKV CK4

* level restorer
* Two gain stages square the edges of CKV before they clock the first stage.
xr1p CLOCKB1 CKV    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small input load on CKV
xr1n CLOCKB1 CKV    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr2p CLOCK1  CLOCKB1 VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ x1.5, drives four clock gates
xr2n CLOCK1  CLOCKB1 VSS    VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.3 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ x1.5

* divide by 2
xt1  VDD VSS CLOCK1 CLOCKB1 HALF ilivet_prescaler_toggle

* divide by 4
xi2  VDD VSS HALF   CLOCKB2 ilivet_prescaler_inv
xi3  VDD VSS CLOCKB2 CLOCK2 ilivet_prescaler_inv
xt2  VDD VSS CLOCK2 CLOCKB2 QUARTER ilivet_prescaler_toggle

* output buffer
xo1  VDD VSS QUARTER OUTB   ilivet_prescaler_inv
xo2p CK4     OUTB   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ x2, drives the counter clock and wire
xo2n CK4     OUTB   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x2

.ends ilivet_prescaler
