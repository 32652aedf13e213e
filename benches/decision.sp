slice decision time at 1 mV overdrive with the full trim array, threshold 0 pair

* supply and clock
* the 150 ps ramp is no faster than the edge the clock driver gives sixteen slices
vavdd avdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 150p 150p 2.35n 5n)
rclk clk_src clk 50

* signal, a preset level for the first decision and the trial level after 4 ns
vinp inp_src 0 pwl(0 1.0 4n 1.0 4.1n 1.0)
vinn inn_src 0 pwl(0 1.0 4n 1.0 4.1n 1.0)
rinp inp_src inp 50
rinn inn_src inn 50

* taps 1 and 15 behind the ladder's Thevenin resistance, one segment against fifteen (470 ohm);
* the segment is res_high_po 2.85 x 3.15 um, so 2.875 um of the same width gives 15/16 of it
vtap1 tap1_src 0 0.825
vtap15 tap15_src 0 1.175
xrtap1 tap1_src tap1 0 sky130_fd_pr__res_high_po_2p85 L=2.875 mult=1
xrtap15 tap15_src tap15 0 sky130_fd_pr__res_high_po_2p85 L=2.875 mult=1
xctap1 tap1 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xctap15 tap15 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* selects and active-low plate enables at logic levels, code +31 first
vcal cal 0 0
vnbr nbr 0 0
vup_b4 up_b4 0 0
vup_b3 up_b3 0 0
vup_b2 up_b2 0 0
vup_b1 up_b1 0 0
vup_b0 up_b0 0 0
vdown_b4 down_b4 0 {vdd}
vdown_b3 down_b3 0 {vdd}
vdown_b2 down_b2 0 {vdd}
vdown_b1 down_b1 0 {vdd}
vdown_b0 down_b0 0 {vdd}

* slice 0 of the array, own and neighbour pair both on taps 1 and 15
xdut avdd 0 clk inp inn tap1 tap15 tap1 tap15 cal nbr up_b4 up_b3 up_b2 up_b1 up_b0
+ down_b4 down_b3 down_b2 down_b1 down_b0 q slice
xload q 0 0 avdd avdd q_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option noinit
save v(clk) v(q) v(avdd)

* results live in the const plot, since every run's plot is destroyed
let failed = 0
let worst = 0
let fastest = 1
let memory = 0
let pass = 0
let ideal = -0.35

* code +31 first, then -31
while pass lt 2

  * each polarity is bisected after a 50 mV preset decision the other way, the history its
  * 1 mV decision has; the two thresholds differ by the decision memory
  let polarity = 1
  while polarity gt -2

    let low = ideal - 0.3
    let high = ideal + 0.3
    let step = 0
    while step lt 16
      let trial = (low + high) / 2
      let p1 = 1.0 + (trial - polarity * 0.05) / 2
      let n1 = 1.0 - (trial - polarity * 0.05) / 2
      let p2 = 1.0 + trial / 2
      let n2 = 1.0 - trial / 2
      alter @vinp[pwl] = [ 0 $&p1 4n $&p1 4.1n $&p2 ]
      alter @vinn[pwl] = [ 0 $&n1 4n $&n1 4.1n $&n2 ]
      tran 20p 8.5n
      let qhigh = v(q)[length(time) - 1] gt v(avdd)[0] / 2
      set qhigh = "$&qhigh"
      setplot const
      destroy all
      if $qhigh gt 0
        let high = trial
      else
        let low = trial
      end
      let step = step + 1
    end
    let threshold = (low + high) / 2
    print threshold
    if polarity gt 0
      let after_zero = threshold
    else
      let after_one = threshold
    end

    * 1 mV and 400 mV (full scale) beyond the threshold
    let level = 0
    while level lt 2
      if level eq 0
        let over = threshold + polarity * 0.001
      else
        let over = threshold + polarity * 0.4
      end
      let pre = threshold - polarity * 0.05
      let p1 = 1.0 + pre / 2
      let n1 = 1.0 - pre / 2
      let p2 = 1.0 + over / 2
      let n2 = 1.0 - over / 2
      alter @vinp[pwl] = [ 0 $&p1 4n $&p1 4.1n $&p2 ]
      alter @vinn[pwl] = [ 0 $&n1 4n $&n1 4.1n $&n2 ]
      tran 20p 8.5n
      let half = v(avdd)[0] / 2
      let tclk = -1
      let tq = -1
      meas tran tclk when v(clk)=$&half rise=2
      if polarity gt 0
        meas tran tq when v(q)=$&half rise=1 td=6n
      else
        meas tran tq when v(q)=$&half fall=1 td=6n
      end
      let found = (tclk gt 0) and (tq gt 0)
      let tdecide = tq - tclk
      set found = "$&found"
      set tdecide = "$&tdecide"
      let rail = v(avdd)[0]
      set supply = "$&rail"
      setplot const
      destroy all
      if $found lt 1
        let failed = 1
      end
      if level eq 0
        echo decision $&polarity at 1 mV: $tdecide s
        if $tdecide gt worst
          let worst = $tdecide
        end
      else
        echo decision $&polarity at full scale: $tdecide s
        if $tdecide lt fastest
          let fastest = $tdecide
        end
      end
      let level = level + 1
    end
    let polarity = polarity - 2
  end

  let gap = abs(after_zero - after_one)
  if gap gt memory
    let memory = gap
  end
  alter vup_b4 dc = $supply
  alter vup_b3 dc = $supply
  alter vup_b2 dc = $supply
  alter vup_b1 dc = $supply
  alter vup_b0 dc = $supply
  alter vdown_b4 dc = 0
  alter vdown_b3 dc = 0
  alter vdown_b2 dc = 0
  alter vdown_b1 dc = 0
  alter vdown_b0 dc = 0
  let pass = pass + 1
end

if failed gt 0
  echo a decision measurement found no event
  quit 1
end
let t_decide_ns = worst * 1e9
let t_fastest_ns = fastest * 1e9
let memory_mv = memory * 1e3
print t_decide_ns
print t_fastest_ns
print memory_mv
quit 0
.endc

.end
