* delay_mux bit order: single ones through ser5 and both retimes, post one UI after main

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

* clocks of wires B and C, lumped: a delay_mux ck_in and 15 fF of wire each, the replica on B
Cck_b ck_b 0 40f
Cck_c ck_c 0 40f
Xrep ck_b ckr vdd 0 ck_rep
* eight more retime clocks and 45 fF of wire on ckr
Cckr ckr 0 150f

* phases, with the phase inputs of the other eight ser5s of a lane by their charge at tt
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
Cph0 ph0 0 32f
Cph1 ph1 0 32f
Cph2 ph2 0 32f
Cph3 ph3 0 64f
Cph4 ph4 0 32f

* The first word is all zeros and flushes the ser5 start-up state. The second word, loaded at 7.2 ns and
* launched 1.8 ns before, holds a single one on each stream: rail bits 0 (up E), 2 (down E), 5 (up O)
* and 7 (down O), so each rail's O leaves two periods and one UI after its E.
Vone one_s 0 PWL(0 0 {t0+8*ui-1.8n-edge/2} 0 {t0+8*ui-1.8n+edge/2} {vdd}
+ {t0+13*ui-1.8n-edge/2} {vdd} {t0+13*ui-1.8n+edge/2} 0)
Rue one_s ue_d 500
Rde one_s de_d 500
Ruo one_s uo_d 500
Rdo one_s do_d 500
Xser_ue ue_d 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ue_s vdd 0 ser5
Xser_de 0 de_d 0 0 0 ph0 ph1 ph2 ph3 ph4 de_s vdd 0 ser5
Xser_uo 0 0 uo_d 0 0 ph0 ph1 ph2 ph3 ph4 uo_s vdd 0 ser5
Xser_do 0 0 0 do_d 0 ph0 ph1 ph2 ph3 ph4 do_s vdd 0 ser5

* retime on the replica clock, then on ckd, as in the lane
X1ue ue_s ckr ue_1 vdd 0 retime
X1uo uo_s ckr uo_1 vdd 0 retime
X1de de_s ckr de_1 vdd 0 retime
X1do do_s ckr do_1 vdd 0 retime
X2ue ue_1 ckd up_e vdd 0 retime
X2uo uo_1 ckd up_o vdd 0 retime
X2de de_1 ckd dn_e vdd 0 retime
X2do do_1 ckd dn_o vdd 0 retime

* static code, set by alter below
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

.control
set num_threads=1
save v(up_main) v(up_post) v(dn_main) v(dn_post) v(ckd)

* codes and timing at the corner's own supply
let supply = @vvdd[dc]
let vh = supply / 2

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
  tran 1p 14.4n 0 2p

  foreach rail up dn
    foreach out main post
      * count the pulses after the second load, a lone one per input gives exactly two
      let n = 0
      let k = 1
      while k <= 4
        let t = -1
        meas tran t when v({$rail}_{$out})=$&vh rise=$&k td=7.2n
        if t > 0
          let n = n + 1
        end
        let k = k + 1
      end
      echo "c{$code}_{$rail}_{$out}_pulses = $&n"
      let r1 = -1
      let f1 = -1
      let r2 = -1
      let f2 = -1
      meas tran r1 when v({$rail}_{$out})=$&vh rise=1 td=7.2n
      meas tran f1 when v({$rail}_{$out})=$&vh fall=1 td=7.2n
      meas tran r2 when v({$rail}_{$out})=$&vh rise=2 td=7.2n
      meas tran f2 when v({$rail}_{$out})=$&vh fall=2 td=7.2n
      let {$out}_r1 = r1
      let {$out}_f1 = f1
      let {$out}_r2 = r2
      let {$out}_f2 = f2
    end

    * E pulse first, O pulse second, each one UI wide
    let x = (main_f1 - main_r1) * 1e12
    echo "c{$code}_{$rail}_e_main_width_ps = $&x"
    let x = (main_f2 - main_r2) * 1e12
    echo "c{$code}_{$rail}_o_main_width_ps = $&x"

    * post repeats main one UI later, on both edges
    let x = (post_r1 - main_r1) * 1e12
    echo "c{$code}_{$rail}_e_post_lag_rise_ps = $&x"
    let x = (post_f1 - main_f1) * 1e12
    echo "c{$code}_{$rail}_e_post_lag_fall_ps = $&x"
    let x = (post_r2 - main_r2) * 1e12
    echo "c{$code}_{$rail}_o_post_lag_rise_ps = $&x"
    let x = (post_f2 - main_f2) * 1e12
    echo "c{$code}_{$rail}_o_post_lag_fall_ps = $&x"

    * O is sent two ser5 bits after E, so it leaves 2*ui + 400 ps later when E goes first
    let x = (main_r2 - main_r1) * 1e12 - 1600
    echo "c{$code}_{$rail}_o_after_e_ps = $&x"
  end
  destroy all
end
.endc
.end
