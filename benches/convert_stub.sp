ILIVET one conversion with the logic in d_cosim and a stand-in CK4
* ------------------------------------------------------------------------------
* convert_stub.sp   Conversion logic against a fixed 62.5 MHz CK4
* ------------------------------------------------------------------------------
* The CK4 source stands in for the core during development only. The core will
* replace it, driving the nets CK4 and EN, supplied from VDD and VSS.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VVDD  VDD  0  {vdd}
VVSS  VSS  0  0

* ------------------------------------------------------------------------------
* Bench clock, reset and start
* ------------------------------------------------------------------------------
* START changes 5 ns after a CLK edge, so exactly one rising edge (0.51 us) sees it
VCLK    clk_source    0    PULSE(0 {vdd} 10n  100p 100p 9.9n  20n)
RCLK    clk_source    CLK  50
CCLK    CLK           VSS  10f

VRST    reset_source  0    PULSE(0 {vdd} 105n 100p 100p 1    2)
RRST    reset_source  RST_N 50
CRST    RST_N         VSS  10f

VSTART  start_source  0    PULSE(0 {vdd} 495n 100p 100p 19.9n 1)
RSTART  start_source  START 50
CSTART  START         VSS  10f

* ------------------------------------------------------------------------------
* Stand-in for the core's CK4
* ------------------------------------------------------------------------------
VCK4    ck4_source    0    PULSE(0 {vdd} 3n   100p 100p 7.9n  16n)
RCK4    ck4_source    CK4  50
CCK4    CK4           VSS  10f

* ------------------------------------------------------------------------------
* Conversion logic
* ------------------------------------------------------------------------------
* Vector bits run from the most significant one, as the Icarus shim maps them
AIN    [CLK RST_N START CK4]  [clk_d reset_d start_d ck4_d]  schmitt_in
.model schmitt_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)

ACTRL  [clk_d reset_d start_d ck4_d]
+      [en_d done_d ovf_d count11_d count10_d count9_d count8_d count7_d count6_d
+       count5_d count4_d count3_d count2_d count1_d count0_d]  ilivet_logic
.model ilivet_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ilivet_ctrl.vvp"] delay=100p

AEN    [en_d]  [en_drive]  enable_out
.model enable_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* Enable buffer and its load
* ------------------------------------------------------------------------------
XENBUF  en_drive VSS VSS VDD VDD EN  sky130_fd_sc_hd__buf_2
CEN     EN       VSS  20f

* ------------------------------------------------------------------------------
* Run and read-out
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 1n 22u

* window edges from EN and the bench clock
let half = 0.5 * v(vdd)[0]
meas tran enable_rise when v(en)=half rise=1
meas tran enable_fall when v(en)=half fall=1
let search_from = enable_rise - 10n
meas tran window_open  when v(clk)=half rise=51   from=$&search_from
meas tran window_close when v(clk)=half rise=1051 from=$&search_from

* CK4 rising crossings inside the window
let points = length(time)
let high   = v(ck4) gt half
let now    = high[1, points - 1]
let before = high[0, points - 2]
let stamp  = time[1, points - 1]
let inside = (stamp gt window_open) and (stamp le window_close)
let hits   = now and not(before) and inside
let edges  = mean(hits) * length(hits)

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
let difference = count - edges
let window_us = (window_close - window_open) * 1e6

print count
print done
print ovf
print edges
print difference
print window_us
rusage time
.endc

.end
