ILIVET one conversion of the whole circuit with its logic in d_cosim
* ------------------------------------------------------------------------------
* convert.sp   Core and conversion logic, one 20 us window at zero offset
* ------------------------------------------------------------------------------
.include cells/ilivet_core.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The core has a supply of its own, so that its power is measured apart from the
* bench's clock-pin load.
vcore   core_src  0     dc {vdd}
rcore   core_src  vdd   1
ccore   vdd       0     20p
vbench  vdd_bench 0     dc {vdd}

* ------------------------------------------------------------------------------
* Bench clock, reset and start
* ------------------------------------------------------------------------------
* START changes 5 ns after a CLK edge, so exactly one rising edge (0.51 us) sees it
vclk    clk_src   0     pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk    clk_src   clk   50
cclk    clk       0     10f
vrst    rst_src   0     pulse(0 {vdd} 105n 100p 100p 1 2)
rrst    rst_src   rst_n 50
crst    rst_n     0     10f
vstart  start_src 0     pulse(0 {vdd} 495n 100p 100p 19.9n 1)
rstart  start_src start 50
cstart  start     0     10f

* ------------------------------------------------------------------------------
* Core, and the counter's clock pin as its load
* ------------------------------------------------------------------------------
xcore   vdd 0 en_drive ck4 ilivet_core
xload   ck4 0 0 vdd_bench vdd_bench ck4_load sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Conversion logic
* ------------------------------------------------------------------------------
* Vector bits run from the most significant one
ain     [clk rst_n start ck4] [clk_d reset_d start_d ck4_d] schmitt_in
.model schmitt_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)

actrl   [clk_d reset_d start_d ck4_d]
+       [en_d done_d ovf_d count11_d count10_d count9_d count8_d count7_d count6_d
+        count5_d count4_d count3_d count2_d count1_d count0_d] ilivet_logic
.model ilivet_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ilivet_ctrl.vvp"] delay=100p

aen     [en_d] [en_drive] enable_out
.model enable_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* Run and read-out
* ------------------------------------------------------------------------------
.control
set num_threads=1
* Trapezoidal integration: the logic's bridges force trtol to 1, under which
* it keeps CKV and the supply current at tt within 0.2 % of a run at reltol = 1e-4
option method=trap klu reltol=2e-3
save v(vdd) v(clk) v(xcore.en) v(xcore.ckv) i(vcore) en_d done_d ovf_d count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d count9_d count10_d count11_d
* print step only, so the step follows its truncation error
tran 1n 22.2u

* window edges from EN and the bench clock
let half = 0.5 * v(vdd)[0]
meas tran enable_rise when v(xcore.en)=half rise=1
let search_from = enable_rise - 10n
meas tran window_open  when v(clk)=half rise=51   from=$&search_from
meas tran window_close when v(clk)=half rise=1051 from=$&search_from

* CKV rising crossings inside the window
let points = length(time)
let high   = v(xcore.ckv) gt half
let now    = high[1, points - 1]
let before = high[0, points - 2]
let stamp  = time[1, points - 1]
let inside = (stamp gt window_open) and (stamp le window_close)
let hits   = now and not(before) and inside
let ckv_edges = mean(hits) * length(hits)

* analog power over the window
meas tran core_current avg i(vcore) from=window_open to=window_close
let power_uw = -core_current * v(vdd)[0] * 1e6

* logic outputs at the end of the run
let count  = 0
let weight = 1
foreach bit count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d count9_d count10_d count11_d
  let level  = $bit
  let count  = count + weight * level[length(level) - 1]
  let weight = 2 * weight
end
let done_level = done_d
let done = done_level[length(done_level) - 1]
let ovf_level = ovf_d
let ovf = ovf_level[length(ovf_level) - 1]
let count_error = abs(count - ckv_edges / 4)
let window_us = (window_close - window_open) * 1e6

print count
print done
print ovf
print ckv_edges
print count_error
print power_uw
print window_us
.endc
.end
