* ILIVET bias block unit branch current
* ------------------------------------------------------------------------------
* bias_block.sp   Generator alone with EN held high
* ------------------------------------------------------------------------------

* supply and enable
vsup vdd 0 dc {vdd}
ven  en  0 pwl(0 0 100n 0 110n {vdd})

* generator with its outputs open
xdut vdd 0 en vbp vcas ilivet_bias

* The unit branch is read through one more 4/2 copy on VBP, held at mid-supply,
* because the core's own branches have no node outside the block.
xcopy copy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
vcopy copy 0 dc {vdd/2}

.control
set num_threads=1
option method=gear
tran 10n 20u
meas tran supply_a avg i(vsup) from=15u to=20u
meas tran copy_a   avg i(vcopy) from=15u to=20u
let supply_ua = -(supply_a + copy_a) * 1e6
let unit_ua   = copy_a * 1e6
print supply_ua unit_ua
.endc
.end
