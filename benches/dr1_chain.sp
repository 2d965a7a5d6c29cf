* one rail from ser5 to delay_mux with PRBS7 words, delay codes 0, 32 and 63

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/xschem/ser5.spice
.include build/xschem/retime.spice
.include build/xschem/ck_buf.spice
.include build/xschem/delay_mux.spice
.include build/xschem/ck_rep.spice

* ck_in_delay: ck1g25 rises this long after every ph0 rise, at every corner (the fixed clock relation)
* t0: the phases and data start two periods late, so that ckr and ckd run before the first word (at ss and -20 C
* the line drops its first clock pulse)
.param t0=1.6n tck=800p edge=40p ck_in_delay=294p
.func tl(n) {t0+n*5*tck+0.6n}

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* ck1g25 and phases
Vck ck_s 0 PULSE(0 {vdd} {t0-2*tck+ck_in_delay-edge/2} {edge} {edge} {tck/2-edge} {tck})
Rck ck_s ck1g25 100
Vph0 ph0_s 0 PULSE(0 {vdd} {t0+0*tck-edge/2} {edge} {edge} {tck-edge} {5*tck})
Vph1 ph1_s 0 PULSE(0 {vdd} {t0+1*tck-edge/2} {edge} {edge} {tck-edge} {5*tck})
Vph2 ph2_s 0 PULSE(0 {vdd} {t0+2*tck-edge/2} {edge} {edge} {tck-edge} {5*tck})
Vph3 ph3_s 0 PULSE(0 {vdd} {t0+3*tck-edge/2} {edge} {edge} {tck-edge} {5*tck})
Vph4 ph4_s 0 PULSE(0 {vdd} {t0+4*tck-edge/2} {edge} {edge} {tck-edge} {5*tck})
Rph0 ph0_s ph0 100
Rph1 ph1_s ph1 100
Rph2 ph2_s ph2 100
Rph3 ph3_s ph3 100
Rph4 ph4_s ph4 100

* 6 rail words of PRBS7 (x^7 + x^6 + 1, seed all ones), rail bit 10n+j on up_j of word n
Vup0 up0_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(2)-edge/2} 0 {tl(2)+edge/2} {vdd} {tl(3)-edge/2} {vdd} {tl(3)+edge/2} 0)
Vup1 up1_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(3)-edge/2} 0 {tl(3)+edge/2} {vdd})
Vup2 up2_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(3)-edge/2} 0 {tl(3)+edge/2} {vdd} {tl(4)-edge/2} {vdd} {tl(4)+edge/2} 0)
Vup3 up3_s 0 PWL(0 {vdd}
+ {tl(2)-edge/2} {vdd} {tl(2)+edge/2} 0 {tl(3)-edge/2} 0 {tl(3)+edge/2} {vdd})
Vup4 up4_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(3)-edge/2} 0 {tl(3)+edge/2} {vdd} {tl(5)-edge/2} {vdd} {tl(5)+edge/2} 0)
Vup5 up5_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(2)-edge/2} 0 {tl(2)+edge/2} {vdd} {tl(3)-edge/2} {vdd} {tl(3)+edge/2} 0)
Vup6 up6_s 0 PWL(0 {vdd}
+ {tl(1)-edge/2} {vdd} {tl(1)+edge/2} 0 {tl(5)-edge/2} 0 {tl(5)+edge/2} {vdd})
Vup7 up7_s 0 PWL(0 0
+ {tl(2)-edge/2} 0 {tl(2)+edge/2} {vdd})
Vup8 up8_s 0 PWL(0 0
+ {tl(4)-edge/2} 0 {tl(4)+edge/2} {vdd})
Vup9 up9_s 0 PWL(0 0
+ {tl(1)-edge/2} 0 {tl(1)+edge/2} {vdd} {tl(2)-edge/2} {vdd} {tl(2)+edge/2} 0 {tl(4)-edge/2} 0 {tl(4)+edge/2} {vdd})
Rup0 up0_s up0 500
Rup1 up1_s up1 500
Rup2 up2_s up2 500
Rup3 up3_s up3 500
Rup4 up4_s up4 500
Rup5 up5_s up5 500
Rup6 up6_s up6 500
Rup7 up7_s up7 500
Rup8 up8_s up8 500
Rup9 up9_s up9 500

* ser5, even and odd stream
Xser_e up0 up2 up4 up6 up8 ph0 ph1 ph2 ph3 ph4 up_e1 vdd vss ser5
Xser_o up1 up3 up5 up7 up9 ph0 ph1 ph2 ph3 ph4 up_o1 vdd vss ser5

* wire clock and line replica, the B and C lines lumped with est. wire
Xbuf ck1g25 ck_a ck_b ck_c vdd vss ck_buf
Xrep ck_b ckr vdd vss ck_rep
Cck_b ck_b vss 25f
Cck_c ck_c vss 25f

* retime on the replica clock, then on ckd
Xrt1_e up_e1 ckr up_e2 vdd vss retime
Xrt1_o up_o1 ckr up_o2 vdd vss retime
Xrt2_e up_e2 ckd up_e vdd vss retime
Xrt2_o up_o2 ckd up_o vdd vss retime

* The other ten first retimes of the lane, 13 fF each by their charge at tt, lumped to save CPU time.
Cckr_rest ckr vss 130f
Cckd_dn ckd vss 27f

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

* delay line and latches, down rail inputs held low
Xdm ck_a c0 c1 c2 c3 c4 c5 up_e up_o vss vss up_main up_post dn_main dn_post ckd vdd vss delay_mux

* predrv inputs and wire: four inputs and 40 fF on main, one and 15 fF on post
Cup_main up_main vss 47f
Cup_post up_post vss 17f
Cdn_main dn_main vss 47f
Cdn_post dn_post vss 17f

* est. wire, as in the lane
Cw_ck_a ck_a vss 15f
Cw_ckr ckr vss 45f
Cw_up_e2 up_e2 vss 3f
Cw_up_o2 up_o2 vss 3f
Cw_ckd ckd vss 10f

.control
set num_threads=1
save v(ckr) v(ckd) v(up_e1) v(up_o1) v(up_e2) v(up_o2) v(up_main)
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1
let nbits = length(sent)
let t0 = 1.6n
let tck = 800p
let ui = 400p

* codes and timing at the corner's own supply
let supply = @vvdd[dc]
let vh = supply / 2

* rail bit 0 leaves its ser5 at the first ph3 rise, and the run ends 7 UI after the last bit has left
let tload = t0 + 3*tck
let tstop = tload + (nbits + 7)*ui

foreach code 0 32 63
  let bits = $code
  let k = 0
  while k < 6
    let b = floor(bits / 2)
    let vc = (bits - 2 * b) * supply
    alter vc$&k dc = $&vc
    let bits = b
    let k = k + 1
  end
  tran 2p $&tstop 0 2p
  let missing = 0

  * UI grid at up_main, taken from its first crossing after the load
  let tx = -1
  meas tran tx when v(up_main)=$&vh cross=1 td=$&tload
  if tx < 0
    let missing = missing + 1
    let tx = tload
  end
  let base = tx - ui*floor((tx - tload)/ui)

  * up_main at each UI centre up to the end of the run
  let nsamp = floor((tstop - base - ui/2)/ui) + 1
  let level = vector(nsamp)
  let k = 0
  while k < nsamp
    let at = base + ui/2 + k*ui
    let vs = -99
    meas tran vs find v(up_main) at=$&at
    if vs < -50
      let missing = missing + 1
    end
    let level[k] = 0
    if vs > vh
      let level[k] = 1
    end
    let k = k + 1
  end

  * latency with the fewest errors against the sent rail bits
  let errors = nbits
  let latency = -1
  let m = 0
  while m + nbits <= nsamp
    let e = floor(mean(abs(level[m, m + nbits - 1] - sent)) * nbits + 0.5)
    if e < errors
      let errors = e
      let latency = m
    end
    let m = m + 1
  end
  let latency_ps = (base + latency*ui - tload) * 1e12
  echo "c{$code}_up_main_bits = $&nbits"
  echo "c{$code}_up_main_errors = $&errors"
  echo "c{$code}_up_main_latency_ps = $&latency_ps"

  * setup from each data change to the next clock rise, hold from the rise before it
  let clk1 = v(ckr)
  let clk2 = v(ckd)
  let tfrom = tload - 100p
  foreach stage 1 2
    let setup = 1e6
    let hold = 1e6
    let changes = 0
    foreach stream e o
      let n = 1
      while n < 200
        let tc = -1
        meas tran tc when v(up_{$stream}{$stage})=$&vh cross=$&n td=$&tfrom
        if tc < 0
          break
        end
        let tn = -1
        meas tran tn when clk{$stage}=$&vh rise=1 td=$&tc
        if tn > 0
          let x = (tn - tc) * 1e12
          if x < setup
            let setup = x
          end
        else
          if tc < tstop - tck
            let missing = missing + 1
          end
        end
        let tback = tc - tck
        let tp = -1
        meas tran tp when clk{$stage}=$&vh rise=1 td=$&tback
        if tp > 0
          let x = (tc - tp) * 1e12
          if x < hold
            let hold = x
          end
        else
          let missing = missing + 1
        end
        let changes = changes + 1
        let n = n + 1
      end
    end
    if changes < 2
      let missing = missing + 1
    end
    if setup > 1e5
      let missing = missing + 1
    end
    if hold > 1e5
      let missing = missing + 1
    end
    echo "c{$code}_rt{$stage}_changes = $&changes"
    echo "c{$code}_rt{$stage}_setup_ps = $&setup"
    echo "c{$code}_rt{$stage}_hold_ps = $&hold"
  end
  echo "c{$code}_meas_missing = $&missing"
  destroy all
end
.endc
.end
