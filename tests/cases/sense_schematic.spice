* Sensing stage as a schematic writes it: four pair fingers, long devices around them
.subckt ilivet_sense VDD VSS EN VBP VCAS VA
xp2 VA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 VA VCAS NX VSS sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 NX NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1 NB NX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2 NB NX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa2 NX NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ilivet_sense
.subckt other A B
xq A B B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends other
