* ------------------------------------------------------------------------------
* ilivet_core.spice   Five analog blocks wired with estimated net loads
* ------------------------------------------------------------------------------
* The five blocks come from the netlist that the benches are given (schematic or
* extracted). Net loads are estimates of the routing between blocks; a drawn
* block carries its own wiring in its extracted netlist.

.subckt ilivet_core VDD VSS EN_LOGIC CK4

* enable from the logic, kit buffer
xenbuf EN_LOGIC VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2

* blocks
xbias      VDD VSS EN VBP VCAS          ilivet_bias
xsense     VDD VSS EN VBP VCAS VA       ilivet_sense
xfollower  VDD VSS EN VA PSENSE         ilivet_follower
xvco       VDD VSS EN VBP PSENSE CKV    ilivet_vco
xprescaler VDD VSS CKV CK4              ilivet_prescaler

* routing between blocks
cw_en     EN     VSS 30f
cw_vbp    VBP    VSS 5f
cw_vcas   VCAS   VSS 5f
cw_va     VA     VSS 3f
cw_psense PSENSE VSS 8f
cw_ckv    CKV    VSS 6f
cw_ck4    CK4    VSS 15f

.ends ilivet_core
