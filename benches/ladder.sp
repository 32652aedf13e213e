ladder thresholds, release from power-down and power-down current

* references through 10 ohm, pd through 50 ohm, released at 20 ns
vavdd avdd 0 {vdd}
vrefp refp_src 0 1.2
rrefp refp_src refp 10
vrefn refn_src 0 0.8
rrefn refn_src refn 10
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_src pd 50

xladder avdd 0 refp refn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder

* gate load of the slices on each tap
ct1 tap1 0 20f
ct2 tap2 0 20f
ct3 tap3 0 20f
ct4 tap4 0 20f
ct5 tap5 0 20f
ct6 tap6 0 20f
ct7 tap7 0 20f
ct8 tap8 0 20f
ct9 tap9 0 20f
ct10 tap10 0 20f
ct11 tap11 0 20f
ct12 tap12 0 20f
ct13 tap13 0 20f
ct14 tap14 0 20f
ct15 tap15 0 20f

.control
set num_threads=1
save v(tap1) v(tap15) v(tap8) v(tap7) v(tap9) i(vavdd) i(vrefp)
tran 100p 400n

* threshold j is tap j+1 minus tap 15-j; ideal values from the open-circuit references
let th0 = v(tap1) - v(tap15)
let th6 = v(tap7) - v(tap9)
let last = length(time) - 1
let th0_error_mv = (th0[last] + 0.35) * 1e3
let th6_error_mv = (th6[last] + 0.05) * 1e3
let avdd_pd_na = 0
let refp_pd_na = 0
meas tran avdd_pd avg i(vavdd) from=15n to=19n
meas tran refp_pd avg i(vrefp) from=15n to=19n
let avdd_pd_na = -avdd_pd * 1e9
let refp_pd_na = -refp_pd * 1e9

* release: last time either threshold is more than 2.5 mV from its end value
let far = (abs(th0 - th0[last]) gt 2.5m) or (abs(th6 - th6[last]) gt 2.5m)
let settle_ns = -1
let k = last
while k gt 0
  if far[k] gt 0
    let settle_ns = (time[k] - 20.1n) * 1e9
    break
  end
  let k = k - 1
end
if settle_ns lt 0
  echo the thresholds never left their end values
  quit 1
end
print th0_error_mv th6_error_mv settle_ns avdd_pd_na refp_pd_na
quit 0
.endc

.end
