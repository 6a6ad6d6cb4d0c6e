* Sensing stage as a flat extraction writes it: renumbered devices, lengths in metres
.subckt ilivet_sense VDD VSS EN VBP VCAS VA
X0 VA VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=5.8e-13 pd=4.58e-06 as=5.8e-13 ps=4.58e-06 w=2e-06 l=2e-06
X1 VA VCAS NX VSS sky130_fd_pr__nfet_01v8 ad=2.9e-13 pd=2.58e-06 as=2.9e-13 ps=2.58e-06 w=1e-06 l=1e-06
X2 NX NB VSS VSS sky130_fd_pr__nfet_01v8 ad=1.2e-13 pd=1.42e-06 as=1.2e-13 ps=1.42e-06 w=4.2e-07 l=1.5e-07
X3 NB NX VSS VSS sky130_fd_pr__nfet_01v8 ad=1.2e-13 pd=1.42e-06 as=1.2e-13 ps=1.42e-06 w=4.2e-07 l=1.5e-07
X4 NB NX VSS VSS sky130_fd_pr__nfet_01v8 ad=1.2e-13 pd=1.42e-06 as=1.2e-13 ps=1.42e-06 w=4.2e-07 l=1.5e-07
X5 NX NB VSS VSS sky130_fd_pr__nfet_01v8 ad=1.2e-13 pd=1.42e-06 as=1.2e-13 ps=1.42e-06 w=4.2e-07 l=1.5e-07
C0 VA VSS 1.2f
.ends
