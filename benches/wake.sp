* ILIVET wake: enable to settled frequency, and idle current after disable
* ------------------------------------------------------------------------------
* wake.sp   Core with EN rising and falling through the kit buffer
* ------------------------------------------------------------------------------
.include cells/ilivet_core.spice

* supply and enable
vsup vsup 0 dc {vdd}
rsup vsup vdd 1
cdec vdd 0 20p
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd} 2.5u {vdd} 2.5001u 0)
ren en_src en_logic 50

* core, loaded by the counter's clock input
xcore vdd 0 en_logic ck4 ilivet_core
xload ck4 0 0 vdd vdd ck4_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option method=gear
save v(xcore.ckv) i(vsup)
tran 50p 3.5u 0 50p
wrdata wake.dat v(xcore.ckv) i(vsup)
meas tran idle_a avg i(vsup) from=3.3u to=3.5u
let idle_na = -idle_a * 1e9
print idle_na
.endc
.end
