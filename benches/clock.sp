clock driver into sixteen slices and the clock wire

* supply, clock and power-down through their source resistances
vavdd avdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50

* slice inputs and taps at the common mode, behind the ladder's middle resistance
vcm cm 0 1.0
rcm cm tap 500
xctap tap 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

xdrv avdd 0 clk pd clks clk_dig clkdrv
cwire clks 0 80f
xdig clk_dig 0 0 avdd avdd dig_out sky130_fd_sc_hd__buf_1
cdigwire clk_dig 0 20f

* sixteen slices, selects at zero and trim +0 (every plate enable high)
xs0 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q0 slice
xs1 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q1 slice
xs2 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q2 slice
xs3 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q3 slice
xs4 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q4 slice
xs5 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q5 slice
xs6 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q6 slice
xs7 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q7 slice
xs8 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q8 slice
xs9 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q9 slice
xs10 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q10 slice
xs11 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q11 slice
xs12 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q12 slice
xs13 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q13 slice
xs14 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q14 slice
xs15 avdd 0 clks tap tap tap tap tap tap 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd q15 slice

.control
set num_threads=1
option klu
save v(clk) v(clks) v(clk_dig) v(avdd)
tran 10p 16n

* the gate's latches start from the operating point, so edges are taken in the third cycle
let lo = 0.1 * v(avdd)[0]
let mid = 0.5 * v(avdd)[0]
let hi = 0.9 * v(avdd)[0]
let missing = 0
let r10 = 0
let r90 = 0
let f90 = 0
let f10 = 0
let d10 = 0
let d90 = 0
let pin = 0
let arrive = 0
meas tran r10 when v(clks)=$&lo rise=1 td=10.5n
meas tran r90 when v(clks)=$&hi rise=1 td=10.5n
meas tran f90 when v(clks)=$&hi fall=1 td=10.5n
meas tran f10 when v(clks)=$&lo fall=1 td=10.5n
meas tran d10 when v(clk_dig)=$&lo rise=1 td=10.5n
meas tran d90 when v(clk_dig)=$&hi rise=1 td=10.5n
meas tran pin when v(clk)=$&mid rise=1 td=10.5n
meas tran arrive when v(clks)=$&mid rise=1 td=10.5n
foreach found r10 r90 f90 f10 d10 d90 pin arrive
  if $found lt 1n
    let missing = missing + 1
  end
end
if missing gt 0
  echo a clock edge was not found
  quit 1
end
let clks_rise_ps = (r90 - r10) * 1e12
let clks_fall_ps = (f10 - f90) * 1e12
let clk_dig_rise_ps = (d90 - d10) * 1e12
let clks_delay_ps = (arrive - pin) * 1e12
let clks_edge_ps = (clks_rise_ps + clks_fall_ps) / 2 + abs(clks_rise_ps - clks_fall_ps) / 2
print clks_rise_ps clks_fall_ps clk_dig_rise_ps clks_delay_ps clks_edge_ps
quit 0
.endc

.end
