* first retimes on ckr from ser5, hand-over to ckd and the delay_mux latches, setup and hold at tt

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/xschem/ser5.spice
.include build/xschem/ck_buf.spice
.include build/xschem/retime.spice
.include build/xschem/delay_mux.spice
.include build/xschem/ck_rep.spice

* ck_in_delay: ck rises this long after every ph0 rise, at every corner (the fixed clock relation)
* t0: first ph0 rise, so that the first word is loaded on ph3 at 3.2 ns
.param ui=800p edge=40p ck_in_delay=294p t0=0.8n

* supplies and wire clock
Vvdd vdd 0 {vdd}
Vck ck_s 0 PULSE(0 {vdd} {t0-ui+ck_in_delay-edge/2} {edge} {edge} {ui/2-edge} {ui})
Rck ck_s ck 100
Xbuf ck ck_a ck_b ck_c vdd 0 ck_buf
Xrep ck_b ckr vdd 0 ck_rep
* the other eight first retimes of the lane and the wire of ckr
Cckr ckr 0 150f
Cck_c ck_c 0 25f

* phases, with the phase inputs of the other ten ser5s of a lane by their charge at tt
Vph0 ph0_s 0 PULSE(0 {vdd} {t0-edge/2} {edge} {edge} {ui-edge} {5*ui})
Vph1 ph1_s 0 PULSE(0 {vdd} {t0+ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Vph2 ph2_s 0 PULSE(0 {vdd} {t0+2*ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Vph3 ph3_s 0 PULSE(0 {vdd} {t0+3*ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Vph4 ph4_s 0 PULSE(0 {vdd} {t0+4*ui-edge/2} {edge} {edge} {ui-edge} {5*ui})
Rph0 ph0_s ph0 100
Rph1 ph1_s ph1 100
Rph2 ph2_s ph2 100
Rph3 ph3_s ph3 100
Rph4 ph4_s ph4 100
Cph0 ph0 0 40f
Cph1 ph1 0 40f
Cph2 ph2 0 40f
Cph3 ph3 0 80f
Cph4 ph4 0 40f

* Rail words of alternate bits, every input flipping each word 1.8 ns before its load, so that both ser5
* outputs toggle every bit, E and O in opposite phase.
Vwa wa_s 0 PULSE({vdd} 0 {t0+8*ui-1.8n-edge/2} {edge} {edge} {5*ui-edge} {10*ui})
Vwb wb_s 0 PULSE(0 {vdd} {t0+8*ui-1.8n-edge/2} {edge} {edge} {5*ui-edge} {10*ui})
Re0 wa_s e0 500
Re1 wb_s e1 500
Re2 wa_s e2 500
Re3 wb_s e3 500
Re4 wa_s e4 500
Ro0 wb_s o0 500
Ro1 wa_s o1 500
Ro2 wb_s o2 500
Ro3 wa_s o3 500
Ro4 wb_s o4 500
Xser_e e0 e1 e2 e3 e4 ph0 ph1 ph2 ph3 ph4 ser_e vdd 0 ser5
Xser_o o0 o1 o2 o3 o4 ph0 ph1 ph2 ph3 ph4 ser_o vdd 0 ser5

* retime on ckr, then on ckd, into delay_mux; the down rail takes the up rail's streams crossed
X1ue ser_e ckr ue_1 vdd 0 retime
X1uo ser_o ckr uo_1 vdd 0 retime
X1de ser_o ckr de_1 vdd 0 retime
X1do ser_e ckr do_1 vdd 0 retime
X2ue ue_1 ckd up_e vdd 0 retime
X2uo uo_1 ckd up_o vdd 0 retime
X2de de_1 ckd dn_e vdd 0 retime
X2do do_1 ckd dn_o vdd 0 retime

Vc0 c0_s 0 0
Vc1 c1_s 0 0
Vc2 c2_s 0 0
Vc3 c3_s 0 0
Vc4 c4_s 0 0
Vc5 c5_s 0 0
Rc0 c0_s c0 500
Rc1 c1_s c1 500
Rc2 c2_s c2 500
Rc3 c3_s c3 500
Rc4 c4_s c4 500
Rc5 c5_s c5 500

Xdm ck_a c0 c1 c2 c3 c4 c5 up_e up_o dn_e dn_o up_main up_post dn_main dn_post ckd vdd 0 delay_mux
* predrv inputs and wire: four inputs and 40 fF on main, one and 15 fF on post
Cup_main up_main 0 47f
Cup_post up_post 0 17f
Cdn_main dn_main 0 47f
Cdn_post dn_post 0 17f

* Retime setup and hold found by moving the data edge, on wire C's clock at its second rise. Setup flops
* see a rising d, hold flops a d that was high and falls near the edge. The sources are placed in the
* control section from the second rise of ck_c measured in a first run, because ck_c's delay depends on the
* flops' own clock load.
Vs0 s0 0 PWL(0 0 1 0)
Vs1 s1 0 PWL(0 0 1 0)
Vs2 s2 0 PWL(0 0 1 0)
Vs3 s3 0 PWL(0 0 1 0)
Vs4 s4 0 PWL(0 0 1 0)
Vs5 s5 0 PWL(0 0 1 0)
Vs6 s6 0 PWL(0 0 1 0)
Vs7 s7 0 PWL(0 0 1 0)
Vh0 h0 0 PWL(0 0 1 0)
Vh1 h1 0 PWL(0 0 1 0)
Vh2 h2 0 PWL(0 0 1 0)
Vh3 h3 0 PWL(0 0 1 0)
Vh4 h4 0 PWL(0 0 1 0)
Vh5 h5 0 PWL(0 0 1 0)
Vh6 h6 0 PWL(0 0 1 0)
Vh7 h7 0 PWL(0 0 1 0)
XS0 s0 ck_c qs0 vdd 0 retime
XS1 s1 ck_c qs1 vdd 0 retime
XS2 s2 ck_c qs2 vdd 0 retime
XS3 s3 ck_c qs3 vdd 0 retime
XS4 s4 ck_c qs4 vdd 0 retime
XS5 s5 ck_c qs5 vdd 0 retime
XS6 s6 ck_c qs6 vdd 0 retime
XS7 s7 ck_c qs7 vdd 0 retime
XH0 h0 ck_c qh0 vdd 0 retime
XH1 h1 ck_c qh1 vdd 0 retime
XH2 h2 ck_c qh2 vdd 0 retime
XH3 h3 ck_c qh3 vdd 0 retime
XH4 h4 ck_c qh4 vdd 0 retime
XH5 h5 ck_c qh5 vdd 0 retime
XH6 h6 ck_c qh6 vdd 0 retime
XH7 h7 ck_c qh7 vdd 0 retime

.control
set num_threads=1

* codes and timing at the corner's own supply
let supply = @vvdd[dc]
let vh = supply / 2
let edge = 40p
compose setup_offsets values 110p 95p 80p 70p 60p 50p 40p 25p
compose hold_offsets values (-40p) (-25p) (-15p) (-5p) 5p 15p 25p 40p

* second rise of ck_c at the flops, from a first run at code 0
tran 1p 2.6n 0 2p
let tb = -1
let tsrc = -1
let tpin = -1
meas tran tb when v(ck_c)=$&vh rise=2
meas tran tsrc when v(ck_s)=$&vh rise=2
meas tran tpin when v(ck)=$&vh rise=2
let x = (tb - tsrc) * 1e12
echo "ck_c_after_source_ps = $&x"
let x = (tb - tpin) * 1e12
echo "ck_c_after_pin_ps = $&x"
set tb = "$&tb"
destroy all

* setup flops rise the given time before that rise, hold flops fall the given time after it
let k = 0
while k < 8
  let t1 = $tb - setup_offsets[k] - edge / 2
  let t2 = t1 + edge
  set i = "$&k"
  alter @vs{$i}[pwl] = [ 0 0 $&t1 0 $&t2 $&supply ]
  let t1 = $tb + hold_offsets[k] - edge / 2
  let t2 = t1 + edge
  let t3 = $tb - 500p
  let t4 = t3 + edge
  alter @vh{$i}[pwl] = [ 0 0 $&t3 0 $&t4 $&supply $&t1 $&supply $&t2 0 ]
  let k = k + 1
end

foreach code 0 32 63
  let bits = $code
  let k = 0
  while k < 6
    let b = floor(bits / 2)
    let level = (bits - 2 * b) * supply
    alter vc$&k dc = $&level
    let bits = b
    let k = k + 1
  end
  tran 1p 10n 0 2p
  let missing = 0

  * retime setup and hold requirement, once
  * The flops' data edges load ck_c by about 10 ps, so the offsets are taken against this run's rise.
  if $code = 0
    let tr = -1
    meas tran tr when v(ck_c)=$&vh rise=2
    let x = (tr - $tb) * 1e12
    echo "ck_c_moved_ps = $&x"
    let after = tr + 300p
    let setup_req = 1e6
    let hold_req = 1e6
    let setup_first = 0
    let setup_last = 0
    let hold_first = 0
    let hold_last = 0
    foreach i 0 1 2 3 4 5 6 7
      let td = -1
      meas tran td when v(s$i)=$&vh rise=1
      meas tran q find v(qs$i) at=$&after
      if td < 0
        let missing = missing + 1
      end
      let offset = (tr - td) * 1e12
      let taken = 0
      if q > vh
        let setup_req = offset
        let taken = 1
      end
      if $i = 0
        let setup_first = taken
      end
      if $i = 7
        let setup_last = taken
      end
      echo "retime_setup_offset{$i}_ps = $&offset"
      echo "retime_setup_captured{$i} = $&taken"
    end
    foreach i 7 6 5 4 3 2 1 0
      let td = -1
      meas tran td when v(h$i)=$&vh fall=1
      meas tran q find v(qh$i) at=$&after
      if td < 0
        let missing = missing + 1
      end
      let offset = (td - tr) * 1e12
      let kept = 0
      if q > vh
        let hold_req = offset
        let kept = 1
      end
      if $i = 7
        let hold_last = kept
      end
      if $i = 0
        let hold_first = kept
      end
      echo "retime_hold_offset{$i}_ps = $&offset"
      echo "retime_hold_kept{$i} = $&kept"
    end

    * Each requirement lies inside its offsets only when the widest offset passes and the narrowest fails.
    let resolved = setup_first * (1 - setup_last)
    echo "retime_setup_resolved = $&resolved"
    echo "retime_setup_req_ps = $&setup_req"
    let resolved = hold_last * (1 - hold_first)
    echo "retime_hold_resolved = $&resolved"
    echo "retime_hold_req_ps = $&hold_req"
  end

  * hand-over: ue_1 launched on ckr, sampled by ckd at its pin
  * The first ckd rise after 6.4 ns. At ss and code 63 the latch inputs first toggle about 5.8 ns, so an edge
  * after 5.6 ns found no change in the period before it.
  let tcap = -1
  meas tran tcap when v(ckd)=$&vh rise=1 td=6.4n
  let tprev = tcap - 800p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ue_1)=$&vh cross=1 td=$&tprev
  meas tran t2 when v(ue_1)=$&vh cross=1 td=$&tcap
  let x = (tcap - t1) * 1e12
  echo "c{$code}_handover_setup_ps = $&x"
  let x = (t2 - tcap) * 1e12
  echo "c{$code}_handover_hold_ps = $&x"

  * E_lo and O_lo close on ckd rise, when ckdb falls and ckdl rises, and so does the E side of the main mux.
  * The local clocks switch within 150 ps of ckd, on either side.
  let tnear = tcap - 200p
  let tb1 = -1
  let tl1 = -1
  meas tran tb1 when v(xdm.ckdb)=$&vh fall=1 td=$&tnear
  meas tran tl1 when v(xdm.ckdl)=$&vh rise=1 td=$&tnear
  let tclose = tl1
  if tb1 > tl1
    let tclose = tb1
  end
  let tback = tclose - 800p
  foreach node ue1 uo1 ue2
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(xdm.{$node})=$&vh cross=1 td=$&tback
    meas tran t2 when v(xdm.{$node})=$&vh cross=1 td=$&tclose
    let x = (tclose - t1) * 1e12
    echo "c{$code}_{$node}_setup_ps = $&x"
    let x = (t2 - tclose) * 1e12
    echo "c{$code}_{$node}_hold_ps = $&x"
  end

  * O_lohi closes on ckd fall while O_lo opens
  let tf = -1
  meas tran tf when v(ckd)=$&vh fall=1 td=$&tcap
  let tnear = tf - 200p
  let tb1 = -1
  let tl1 = -1
  meas tran tb1 when v(xdm.ckdb)=$&vh rise=1 td=$&tnear
  meas tran tl1 when v(xdm.ckdl)=$&vh fall=1 td=$&tnear
  let tclose = tl1
  if tb1 > tl1
    let tclose = tb1
  end
  let tback = tclose - 800p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(xdm.uyo)=$&vh cross=1 td=$&tback
  meas tran t2 when v(xdm.uyo)=$&vh cross=1 td=$&tclose
  let x = (tclose - t1) * 1e12
  echo "c{$code}_uyo_setup_ps = $&x"
  let x = (t2 - tclose) * 1e12
  echo "c{$code}_uyo_hold_ps = $&x"

  * E reaches the main mux before the mux selects it on the next ckd fall
  let te = -1
  meas tran te when v(xdm.ue2)=$&vh cross=1 td=$&tcap
  let x = (tclose - te) * 1e12
  echo "c{$code}_ue2_select_setup_ps = $&x"

  * Bits at main, one a UI: main holds the UI that ends at each ckd edge. Both streams toggle every bit
  * with E and O in opposite phase, so each rail's main carries 1 0 0 1 repeated, from some phase.
  let tend = 10n - 50p
  foreach rail up dn
    let level = vector(16)
    let nsamp = 0
    let te = tcap + 100p
    while nsamp < 16
      if te > tend
        break
      end
      let tn = -1
      meas tran tn when v(ckd)=$&vh cross=1 td=$&te
      if tn < 0
        break
      end
      if tn > tend
        break
      end
      meas tran vs find v({$rail}_main) at=$&tn
      let level[nsamp] = 0
      if vs > vh
        let level[nsamp] = 1
      end
      let te = tn + 50p
      let nsamp = nsamp + 1
    end
    if nsamp < 6
      let missing = missing + 1
    end
    let level = level[0, nsamp - 1]
    let errors = nsamp
    let p = 0
    while p < 4
      let j = vector(nsamp) + p - 4 * floor((vector(nsamp) + p) / 4)
      let e = floor(mean(abs(level - floor(abs(j - 1.5)))) * nsamp + 0.5)
      if e < errors
        let errors = e
      end
      let p = p + 1
    end
    echo "c{$code}_{$rail}_main_bits = $&nsamp"
    echo "c{$code}_{$rail}_main_errors = $&errors"
  end
  echo "c{$code}_meas_missing = $&missing"
  destroy all
end
.endc
.end
