* Sensing stage whose pair was drawn long: no L = 0.15 um device is left
.subckt ilivet_sense VDD VSS EN VBP VCAS VA
xp2 VA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1 VA VA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ilivet_sense
