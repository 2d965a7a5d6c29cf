* ser5 with a PRBS7 word stream

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/xschem/ser5.spice
.include build/xschem/retime.spice

.param t0=4n ui=800p edge=40p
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

* 26 words of PRBS7 (x^7 + x^6 + 1, seed all ones), stream bit 5n+k on d[k] of word n
Vd0 d0_s 0 PWL(0 {vdd}
+ {tl(2)-edge/2} {vdd} {tl(2)+edge/2} 0 {tl(4)-edge/2} 0 {tl(4)+edge/2} {vdd} {tl(6)-edge/2} {vdd} {tl(6)+edge/2} 0
+ {tl(12)-edge/2} 0 {tl(12)+edge/2} {vdd} {tl(13)-edge/2} {vdd} {tl(13)+edge/2} 0 {tl(16)-edge/2} 0 {tl(16)+edge/2} {vdd}
+ {tl(21)-edge/2} {vdd} {tl(21)+edge/2} 0 {tl(22)-edge/2} 0 {tl(22)+edge/2} {vdd} {tl(23)-edge/2} {vdd} {tl(23)+edge/2} 0
+ {tl(25)-edge/2} 0 {tl(25)+edge/2} {vdd})
Vd1 d1_s 0 PWL(0 {vdd}
+ {tl(2)-edge/2} {vdd} {tl(2)+edge/2} 0 {tl(6)-edge/2} 0 {tl(6)+edge/2} {vdd} {tl(7)-edge/2} {vdd} {tl(7)+edge/2} 0
+ {tl(8)-edge/2} 0 {tl(8)+edge/2} {vdd} {tl(9)-edge/2} {vdd} {tl(9)+edge/2} 0 {tl(10)-edge/2} 0 {tl(10)+edge/2} {vdd}
+ {tl(12)-edge/2} {vdd} {tl(12)+edge/2} 0 {tl(15)-edge/2} 0 {tl(15)+edge/2} {vdd} {tl(16)-edge/2} {vdd} {tl(16)+edge/2} 0
+ {tl(18)-edge/2} 0 {tl(18)+edge/2} {vdd} {tl(22)-edge/2} {vdd} {tl(22)+edge/2} 0 {tl(24)-edge/2} 0 {tl(24)+edge/2} {vdd}
+ {tl(25)-edge/2} {vdd} {tl(25)+edge/2} 0)
Vd2 d2_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(5)-edge/2} 0 {tl(5)+edge/2} {vdd} {tl(8)-edge/2} {vdd} {tl(8)+edge/2} 0
+ {tl(9)-edge/2} 0 {tl(9)+edge/2} {vdd} {tl(10)-edge/2} {vdd} {tl(10)+edge/2} 0 {tl(11)-edge/2} 0 {tl(11)+edge/2} {vdd}
+ {tl(14)-edge/2} {vdd} {tl(14)+edge/2} 0 {tl(16)-edge/2} 0 {tl(16)+edge/2} {vdd} {tl(19)-edge/2} {vdd} {tl(19)+edge/2} 0
+ {tl(22)-edge/2} 0 {tl(22)+edge/2} {vdd} {tl(24)-edge/2} {vdd} {tl(24)+edge/2} 0 {tl(25)-edge/2} 0 {tl(25)+edge/2} {vdd})
Vd3 d3_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(2)-edge/2} 0 {tl(2)+edge/2} {vdd} {tl(3)-edge/2} {vdd} {tl(3)+edge/2} 0
+ {tl(6)-edge/2} 0 {tl(6)+edge/2} {vdd} {tl(7)-edge/2} {vdd} {tl(7)+edge/2} 0 {tl(8)-edge/2} 0 {tl(8)+edge/2} {vdd}
+ {tl(12)-edge/2} {vdd} {tl(12)+edge/2} 0 {tl(13)-edge/2} 0 {tl(13)+edge/2} {vdd} {tl(15)-edge/2} {vdd} {tl(15)+edge/2} 0
+ {tl(16)-edge/2} 0 {tl(16)+edge/2} {vdd} {tl(19)-edge/2} {vdd} {tl(19)+edge/2} 0 {tl(20)-edge/2} 0 {tl(20)+edge/2} {vdd})
Vd4 d4_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(3)-edge/2} 0 {tl(3)+edge/2} {vdd} {tl(4)-edge/2} {vdd} {tl(4)+edge/2} 0
+ {tl(6)-edge/2} 0 {tl(6)+edge/2} {vdd} {tl(7)-edge/2} {vdd} {tl(7)+edge/2} 0 {tl(8)-edge/2} 0 {tl(8)+edge/2} {vdd}
+ {tl(10)-edge/2} {vdd} {tl(10)+edge/2} 0 {tl(11)-edge/2} 0 {tl(11)+edge/2} {vdd} {tl(12)-edge/2} {vdd} {tl(12)+edge/2} 0
+ {tl(13)-edge/2} 0 {tl(13)+edge/2} {vdd} {tl(14)-edge/2} {vdd} {tl(14)+edge/2} 0 {tl(15)-edge/2} 0 {tl(15)+edge/2} {vdd}
+ {tl(16)-edge/2} {vdd} {tl(16)+edge/2} 0 {tl(21)-edge/2} 0 {tl(21)+edge/2} {vdd} {tl(23)-edge/2} {vdd} {tl(23)+edge/2} 0
+ {tl(25)-edge/2} 0 {tl(25)+edge/2} {vdd})
Rd0 d0_s d0 500
Rd1 d1_s d1 500
Rd2 d2_s d2 500
Rd3 d3_s d3 500
Rd4 d4_s d4 500

X1 d0 d1 d2 d3 d4 ph0 ph1 ph2 ph3 ph4 q vdd_ser vss ser5
Xr1 q ck rq vdd vss retime

.control
set num_threads=1
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1
let t0 = 4n
let ui = 800p
let nbits = length(sent)
tran 2p 110.6n 0 2p
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let from = t0 + 3*ui
let to = from + nbits*ui
meas tran iser avg i(Vser) from=$&from to=$&to
let ser5_power_uw = abs(iser)*vsup*1e6

* q at window centres and the retime output, against the sent order
let prbs_errors = 0
let retime_errors = 0
let b = 0
while b < nbits
  let at = t0 + 3*ui + b*ui + ui/2
  meas tran vq find v(q) at=$&at
  if abs(vq - sent[b]*vsup) > 0.2*vsup
    let prbs_errors = prbs_errors + 1
  end
  if b < nbits - 1
    let at = at + ui/2 + 200p
    meas tran vr find v(rq) at=$&at
    if abs(vr - sent[b]*vsup) > 0.2*vsup
      let retime_errors = retime_errors + 1
    end
  end
  let b = b + 1
end

* shortest time between two crossings of q at vdd/2, from the centre of the first bit
let transitions = 0
let b = 1
while b < nbits
  if sent[b] <> sent[b - 1]
    let transitions = transitions + 1
  end
  let b = b + 1
end
let first = from + ui/2
let valid_min_ps = 1e6
let tprev = -1
let crossings = 0
let n = 1
while n < 200
  let tc = -1
  meas tran tc when v(q)=$&vh cross=$&n td=$&first
  if tc < 0
    break
  end
  if tprev > 0
    let gap = (tc - tprev)*1e12
    if gap < valid_min_ps
      let valid_min_ps = gap
    end
  end
  let tprev = tc
  let crossings = crossings + 1
  let n = n + 1
end
let prbs_bits = nbits
let retime_bits = nbits - 1
print prbs_bits prbs_errors retime_bits retime_errors transitions crossings valid_min_ps ser5_power_uw
.endc
.end
