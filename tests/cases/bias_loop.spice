* Generator as a schematic writes it: N2 closes the self-bias loop from VN to VBP
.subckt ilivet_bias VDD VSS EN VBP VCAS
xn1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
xn2 VBP VN VR VSS sky130_fd_pr__nfet_01v8 w=20 l=1
xnk KICK VN VSS VSS sky130_fd_pr__nfet_01v8 w=20
+ l=1
xp0 VN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
.ends ilivet_bias
