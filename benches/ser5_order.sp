* ser5 word order, valid time and load setup

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/xschem/ser5.spice
.include build/xschem/retime.spice

.param t0=4n ui=800p edge=40p tlate=-1.8n
.func tl(n) {t0+n*5*ui+0.6n}

* supplies, ser5 under test on its own ammeter
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vser vdd vdd_ser 0

* wire clock and phases
Vck ck_s 0 PULSE(0 {vdd} {ui/2-edge/2} {edge} {edge} {ui/2-edge} {ui})
Rck ck_s ck 100
Vph0 ph0_s 0 PULSE(0 {vdd} {t0+0*ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Vph1 ph1_s 0 PULSE(0 {vdd} {t0+1*ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Vph2 ph2_s 0 PULSE(0 {vdd} {t0+2*ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Vph3 ph3_s 0 PULSE(0 {vdd} {t0+3*ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Vph4 ph4_s 0 PULSE(0 {vdd} {t0+4*ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Rph0 ph0_s ph0 100
Rph1 ph1_s ph1 100
Rph2 ph2_s ph2 100
Rph3 ph3_s ph3 100
Rph4 ph4_s ph4 100

* word 0 all low, words 1-5 one-hot, words 6-10 one-cold, word 11 all high
Vd0 d0_s 0 PWL(0 0 {tl(1)-edge/2} 0 {tl(1)+edge/2} {vdd} {tl(2)-edge/2} {vdd} {tl(2)+edge/2} 0
+ {tl(7)-edge/2} 0 {tl(7)+edge/2} {vdd})
Vd1 d1_s 0 PWL(0 0 {tl(2)-edge/2} 0 {tl(2)+edge/2} {vdd} {tl(3)-edge/2} {vdd} {tl(3)+edge/2} 0
+ {tl(6)-edge/2} 0 {tl(6)+edge/2} {vdd} {tl(7)-edge/2} {vdd} {tl(7)+edge/2} 0
+ {tl(8)-edge/2} 0 {tl(8)+edge/2} {vdd})
Vd2 d2_s 0 PWL(0 0 {tl(3)-edge/2} 0 {tl(3)+edge/2} {vdd} {tl(4)-edge/2} {vdd} {tl(4)+edge/2} 0
+ {tl(6)-edge/2} 0 {tl(6)+edge/2} {vdd} {tl(8)-edge/2} {vdd} {tl(8)+edge/2} 0
+ {tl(9)-edge/2} 0 {tl(9)+edge/2} {vdd})
Vd3 d3_s 0 PWL(0 0 {tl(4)-edge/2} 0 {tl(4)+edge/2} {vdd} {tl(5)-edge/2} {vdd} {tl(5)+edge/2} 0
+ {tl(6)-edge/2} 0 {tl(6)+edge/2} {vdd} {tl(9)-edge/2} {vdd} {tl(9)+edge/2} 0
+ {tl(10)-edge/2} 0 {tl(10)+edge/2} {vdd})
Vd4 d4_s 0 PWL(0 0 {tl(5)-edge/2} 0 {tl(5)+edge/2} {vdd} {tl(10)-edge/2} {vdd} {tl(10)+edge/2} 0
+ {tl(11)-edge/2} 0 {tl(11)+edge/2} {vdd})
Rd0 d0_s d0 500
Rd1 d1_s d1 500
Rd2 d2_s d2 500
Rd3 d3_s d3 500
Rd4 d4_s d4 500

* order and valid time
X1 d0 d1 d2 d3 d4 ph0 ph1 ph2 ph3 ph4 q vdd_ser vss ser5
Xr1 q ck rq vdd vss retime

* load setup, word 01010 then 10101 (X2) and the inverse (X3), second word launched at tlate from the first ph3 rise
Vup up_s 0 PWL(0 0 {t0+3*ui+tlate-edge/2} 0 {t0+3*ui+tlate+edge/2} {vdd})
Vdn dn_s 0 PWL(0 {vdd} {t0+3*ui+tlate-edge/2} {vdd} {t0+3*ui+tlate+edge/2} 0)
R20 up_s s20 500
R21 dn_s s21 500
R22 up_s s22 500
R23 dn_s s23 500
R24 up_s s24 500
R30 dn_s s30 500
R31 up_s s31 500
R32 dn_s s32 500
R33 up_s s33 500
R34 dn_s s34 500
X2 s20 s21 s22 s23 s24 ph0 ph1 ph2 ph3 ph4 q2 vdd vss ser5
X3 s30 s31 s32 s33 s34 ph0 ph1 ph2 ph3 ph4 q3 vdd vss ser5
Xr2 q2 ck rq2 vdd vss retime
Xr3 q3 ck rq3 vdd vss retime

.control
set num_threads=1
setplot const
let t0 = 4n
let ui = 800p
let want = vector(5)
let want[0] = 3
let want[1] = 4
let want[2] = 0
let want[3] = 1
let want[4] = 2
let want2 = vector(5)
let want2[0] = 1
let want2[1] = 0
let want2[2] = 1
let want2[3] = 0
let want2[4] = 1

* order run
tran 2p 51.2n 0 2p
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
meas tran iser avg i(Vser) from=$&t0 to=48n
let ser5_power_uw = abs(iser)*vsup*1e6
print ser5_power_uw
let order_errors = 0
let valid_min_ps = 800
let delay_max_ps = 0
let glitch_low_max_v = 0
let glitch_high_min_v = vsup

* one-hot words, bit k is a lone high bit at stream bit 5+6k
let ts = t0 + 3.5*ui
let k = 0
while k < 5
  let hr = -1
  let hf = -1
  meas tran hr when v(q)=$&vh rise=1 td=$&ts
  meas tran hf when v(q)=$&vh fall=1 td=$&hr
  let tm = (hr + hf)/2
  let x = (tm - t0)/(5*ui)
  let win = floor(5*(x - floor(x)))
  let width = (hf - hr)*1e12
  let start = t0 + 3*ui + (5 + 6*k)*ui
  let delay = (hr - start)*1e12
  echo "bit{$&k}_window = $&win"
  echo "bit{$&k}_valid_high_ps = $&width"
  echo "bit{$&k}_delay_rise_ps = $&delay"
  if (hr < 0) | (hf < 0) | (win <> want[k])
    let order_errors = order_errors + 1
  end
  if width < valid_min_ps
    let valid_min_ps = width
  end
  if delay > delay_max_ps
    let delay_max_ps = delay
  end
  let from = ts + 250p
  let to = hr - 100p
  meas tran vmax max v(q) from=$&from to=$&to
  if vmax > glitch_low_max_v
    let glitch_low_max_v = vmax
  end
  let ts = hf
  let k = k + 1
end

* one-cold words, bit k is a lone low bit at stream bit 30+6k
let ts = hr + 100p
let k = 0
while k < 5
  let lf = -1
  let lr = -1
  meas tran lf when v(q)=$&vh fall=1 td=$&ts
  meas tran lr when v(q)=$&vh rise=1 td=$&lf
  let tm = (lf + lr)/2
  let x = (tm - t0)/(5*ui)
  let win = floor(5*(x - floor(x)))
  let width = (lr - lf)*1e12
  let start = t0 + 3*ui + (30 + 6*k)*ui
  let delay = (lf - start)*1e12
  echo "bit{$&k}_window_low = $&win"
  echo "bit{$&k}_valid_low_ps = $&width"
  echo "bit{$&k}_delay_fall_ps = $&delay"
  if (lr < 0) | (lf < 0) | (win <> want[k])
    let order_errors = order_errors + 1
  end
  if width < valid_min_ps
    let valid_min_ps = width
  end
  if delay > delay_max_ps
    let delay_max_ps = delay
  end
  if k > 0
    let from = ts + 250p
    let to = lf - 100p
    meas tran vmin min v(q) from=$&from to=$&to
    if vmin < glitch_high_min_v
      let glitch_high_min_v = vmin
    end
  end
  let ts = lr
  let k = k + 1
end

* retime output against the sent stream, stream bits 5 to 54
let retime_errors = 0
let b = 5
while b < 55
  let n = floor(b/5)
  let k = b - 5*n
  let bit = 0
  if (n >= 1) & (n <= 5) & (k = n - 1)
    let bit = 1
  end
  if (n >= 6) & (n <= 10) & (k <> n - 6)
    let bit = 1
  end
  if n = 11
    let bit = 1
  end
  let at = t0 + 3*ui + (b + 1)*ui + 200p
  meas tran vr find v(rq) at=$&at
  if abs(vr - bit*vsup) > 0.2*vsup
    let retime_errors = retime_errors + 1
  end
  let b = b + 1
end
print order_errors valid_min_ps delay_max_ps glitch_low_max_v glitch_high_min_v retime_errors

* load setup, launch of the second word against the ph3 rise
* the earliest point is the budget's edge, then a bisection toward ph3
* a bit counts as loaded when q is on its side of vdd/2 by 10 % of vdd at the window centre
set lo_s = -400p
set hi_s = 200p
set tx_s = -400p
set lo_loads_s = 0
set first_s = 1
repeat 8
  alterparam tlate = $tx_s
  reset
  tran 2p 10.6n 0 2p
  meas tran vsup find v(vdd) at=1n
  let loads = 1
  let k = 0
  while k < 5
    let at = t0 + 3*ui + k*ui + ui/2
    let v2 = -1
    let v3 = -1
    meas tran v2 find v(q2) at=$&at
    meas tran v3 find v(q3) at=$&at
    if abs(v2 - want2[k]*vsup) > 0.4*vsup
      let loads = 0
    end
    if abs(v3 - (1 - want2[k])*vsup) > 0.4*vsup
      let loads = 0
    end
    let k = k + 1
  end
  if $first_s = 1
    set lo_loads_s = "$&loads"
    set first_s = 0
  else
    if loads = 1
      set lo_s = $tx_s
    else
      set hi_s = $tx_s
    end
  end
  let tx = ($lo_s + $hi_s)/2
  set tx_s = "$&tx"
end
let lo = $lo_s
let hi = $hi_s
let budget_edge_loads = $lo_loads_s
let launch_latest_ps = lo*1e12
let setup_ps = -lo*1e12
let route_left_ps = (400p + lo)*1e12
let resolution_ps = (hi - lo)*1e12
print budget_edge_loads launch_latest_ps setup_ps route_left_ps resolution_ps
.endc
.end
