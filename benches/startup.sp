* ILIVET generator start-up from supply ramps and from enable
* ------------------------------------------------------------------------------
* startup.sp   Generator loaded by the sensing stage, three start cases
* ------------------------------------------------------------------------------

* supply ramp of 1 us, enable tied high
vfast fast_src 0 pwl(0 0 1u {vdd})
rfast fast_src vdd_fast 1
xenfast vdd_fast 0 0 vdd_fast vdd_fast en_fast sky130_fd_sc_hd__buf_2
xbiasfast  vdd_fast 0 en_fast vbp_fast vcas_fast ilivet_bias
xsensefast vdd_fast 0 en_fast vbp_fast vcas_fast va_fast ilivet_sense

* supply ramp of 100 us, enable tied high
vslow slow_src 0 pwl(0 0 100u {vdd})
rslow slow_src vdd_slow 1
xenslow vdd_slow 0 0 vdd_slow vdd_slow en_slow sky130_fd_sc_hd__buf_2
xbiasslow  vdd_slow 0 en_slow vbp_slow vcas_slow ilivet_bias
xsenseslow vdd_slow 0 en_slow vbp_slow vcas_slow va_slow ilivet_sense

* supply steady, enable rising at 1 us
vlate late_src 0 dc {vdd}
rlate late_src vdd_late 1
ven en_src 0 pwl(0 0 1u 0 1.0001u {vdd})
ren en_src en_logic 50
xenlate en_logic 0 0 vdd_late vdd_late en_late sky130_fd_sc_hd__buf_2
xbiaslate  vdd_late 0 en_late vbp_late vcas_late ilivet_bias
xsenselate vdd_late 0 en_late vbp_late vcas_late va_late ilivet_sense

.control
set num_threads=1
option method=gear
save i(vfast) i(vslow) i(vlate) v(xbiasfast.kick) v(xbiasslow.kick) v(xbiaslate.kick) v(xbiasfast.vr) v(xbiasslow.vr) v(xbiaslate.vr)
tran 1n 110u 0 2n
wrdata startup.dat i(vfast) i(vslow) i(vlate) v(xbiasfast.kick) v(xbiasslow.kick) v(xbiaslate.kick) v(xbiasfast.vr) v(xbiasslow.vr) v(xbiaslate.vr)
.endc
.end
