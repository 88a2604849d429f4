oscillator bands and tail trim
.include spice/vco.spice

.param code = 8 band = 7 vc = 0.9 track = 16 tset = 1
.param vgb0 = 1.2 tail0 = 0.45 env0 = 1.1 amp0 = 0.55

Vdd VDD 0 {vdd}
Xvco VDD 0 TP TN VCTRL B3 B2 B1 B0 T3 T2 T1 T0 0 CLK LO HI IBV IBE K4 K3 K2 K1 K0 KS vco

* divider and buffer inputs
* The tank's real next stages double this bench's minutes, which CI cannot carry, so their
* inputs stand here as 25 fF a side.
Cl1 TP 0 25f
Cl2 TN 0 25f

* bias block, with the outputs that other blocks would take loaded
Ven EN 0 {vdd}
Xbias VDD 0 EN IBCP IBV IBE IBD4 IBD2 IBC2C IBBUF IBDAC IBDET IBMON bias
Rcp IBCP 0 30k
Rd4 IBD4 0 30k
Rd2 IBD2 0 30k
Rc2c IBC2C 0 30k
Rbuf IBBUF 0 30k
Rdac IBDAC 0 30k
Rdet IBDET 0 30k
Rmon IBMON 0 30k
Cbv IBV 0 20f
Cbe IBE 0 20f
Vclk CLKS 0 pulse(0 {vdd} 1n 100p 100p 7.9n 16n)
Rclk CLKS CLK 50

Vc VCTRL 0 {vc}
Vb3 B3 0 {vdd * floor(band / 8)}
Vb2 B2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vb1 B1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vb0 B0 0 {vdd * (band - 2 * floor(band / 2))}
Vt3 T3 0 {vdd * floor(code / 8)}
Vt2 T2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vt1 T1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 T0 0 {vdd * (code - 2 * floor(code / 2))}
Vk4 K4 0 dc {vdd * floor(track / 16)} ac 0
Vk3 K3 0 {vdd * (floor(track / 8) - 2 * floor(track / 16))}
Vk2 K2 0 {vdd * (floor(track / 4) - 2 * floor(track / 8))}
Vk1 K1 0 {vdd * (floor(track / 2) - 2 * floor(track / 4))}
Vk0 K0 0 {vdd * (track - 2 * floor(track / 2))}
Vks KS 0 {vdd * tset}

* one tank-sized charge sets the swing near its settled value
Ikick TN TP pulse(0 {amp0 * 13m} 0 10p 10p 100p 1)

.ic v(Xvco.VGB)={vgb0} v(Xvco.Xcore.TAIL)={tail0} v(Xvco.Xenv.ENV)={env0}
.save v(TP) v(TN) v(LO) v(HI) v(Xvco.Xenv.VLO) v(Xvco.Xenv.VHI) v(Xvco.Xenv.REFS) v(Xvco.VGB) v(Xvco.Xcore.TAIL) v(Xvco.Xenv.ENV) i(Vdd) v(Xvco.Xtrack.VT)

.control
set num_threads=1
option method=trap
let supply = @vdd[dc]
let failed = 0

* window taps and detector reference at this corner
op
let vlo = v(Xvco.Xenv.VLO)
let vhi = v(Xvco.Xenv.VHI)
let refs = v(Xvco.Xenv.REFS)
set vloset = "$&vlo"
set vhiset = "$&vhi"
set refset = "$&refs"
setplot const
destroy all
let vlo = $vloset
let vhi = $vhiset
echo "vgb_window_v = $vloset $vhiset"

* tail trim: binary search on ITAIL from the middle of the window at band 7
* Each trial starts near its equilibrium (VGB mid-window, tail one gate drop
* below), so 250 ns is enough for VGB to leave a window it does not belong in.
let vmid = (vlo + vhi) / 2
let tguess = vmid - 0.4
alterparam band = 7
alterparam vc = 0.9
alterparam vgb0 = $&vmid
alterparam tail0 = $&tguess
alterparam env0 = $refset
alterparam amp0 = 0.55
let low = 0
let high = 15
let code = 8
let chosen = -1
let trials = 0
while chosen < 0 and low <= high
  alterparam code = $&code
  reset
  set vgbset = 0
  tran 5p 250n 190n 5p
  let vgbend = -1
  let vgbmid = -1
  let tailend = -1
  let envend = -1
  let tpmax = -1
  let tpmin = -1
  let idd = 1
  let qlo = -1
  let qhi = -1
  meas tran vgbend avg v(Xvco.VGB) from=240n to=250n
  meas tran vgbmid avg v(Xvco.VGB) from=200n to=210n
  meas tran tailend avg v(Xvco.Xcore.TAIL) from=240n to=250n
  meas tran envend avg v(Xvco.Xenv.ENV) from=240n to=250n
  meas tran tpmax max v(TP) from=240n to=250n
  meas tran tpmin min v(TP) from=240n to=250n
  meas tran idd avg i(Vdd) from=240n to=250n
  meas tran qlo avg v(LO) from=248n to=250n
  meas tran qhi avg v(HI) from=248n to=250n
  if vgbend > 0 and vgbmid > 0 and tailend > 0 and envend > 0 and tpmin > 0 and idd < 0
    set vgbset = "$&vgbend"
    set driftset = "$&vgbmid"
    set tailset = "$&tailend"
    set envset = "$&envend"
    let ampl = (tpmax - tpmin) / 2
    set ampset = "$&ampl"
    let isup = -1e3 * idd
    set iddset = "$&isup"
    let l = qlo / supply
    let h = qhi / supply
    set loset = "$&l"
    set hiset = "$&h"
  end
  rusage tranpoints trantime
  setplot const
  destroy all
  let trials = trials + 1
  let v = $vgbset
  if v = 0
    echo "settling run failed at code $&code"
    let failed = failed + 1
    let high = -1
  else
    echo "trial code $&code: vgb $vgbset (at 205 ns $driftset), tail $tailset, amplitude $ampset, lo $loset hi $hiset"
    if v > vhi
      let low = code + 1
    else
      if v < vlo
        let high = code - 1
      else
        let chosen = code
      end
    end
    let code = floor((low + high + 1) / 2)
  end
end

if chosen < 0
  echo "no tail code keeps VGB inside its window"
  quit 1
end
echo "itail_code = $&chosen"
echo "vgb_v = $vgbset"
echo "amplitude_v = $ampset"
echo "tail_v = $tailset"
echo "env_v = $envset"
echo "supply_ma = $iddset"
echo "vgb_lo_hi = $loset $hiset"

* band points from the settled bias, 16 cycles each
alterparam vgb0 = $vgbset
alterparam tail0 = $tailset
alterparam env0 = $envset
alterparam amp0 = $ampset
let flo = vector(16)
let fhi = vector(16)
let vlock = 0
let lockband = -1
let job = 0
while job < 35
  if job < 32
    let b = floor(job / 2)
    let vcv = 0.4 + (job - 2 * b)
  else
    let b = lockband
    let vcv = vlock
  end
  alterparam band = $&b
  alterparam vc = $&vcv
  reset
  tran 5p 7.5n 0 5p
  let vd = v(TP) - v(TN)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=6
  meas tran tb when vd=0 rise=22
  if ta > 0 and tb > ta
    let fr = 16 / (tb - ta) / 1e9
    set freq = "$&fr"
  else
    set freq = 0
  end
  rusage tranpoints trantime
  setplot const
  destroy all
  let f = $freq
  if f = 0
    echo "no oscillation in band $&b at $&vcv V"
    let failed = failed + 1
  end

  set bn = "$&b"
  if job < 32
    if vcv < 1
      let flo[b] = f
      echo "f_b{$bn}_v04_ghz = $freq"
    else
      let fhi[b] = f
      echo "f_b{$bn}_v14_ghz = $freq"
    end
  else
    echo "lock trial band $&b at $&vcv V: $freq GHz"
    if f < 4
      let vfl = vcv
      let ffl = f
    else
      let vfh = vcv
      let ffh = f
    end
    let vlock = vfl + (4 - ffl) * (vfh - vfl) / (ffh - ffl)
  end

  * lock band: 4.000 GHz inside its range, estimate nearest 0.9 V
  if job = 31
    let best = 10
    let k = 0
    while k < 16
      if flo[k] <= 4 and fhi[k] >= 4
        let vk = 0.4 + (4 - flo[k]) / (fhi[k] - flo[k])
        if abs(vk - 0.9) < best
          let best = abs(vk - 0.9)
          let lockband = k
          let vlock = vk
        end
      end
      let k = k + 1
    end
    if lockband < 0
      echo "no band reaches 4.000 GHz"
      let failed = failed + 1
      let job = 35
    else
      let vfl = 0.4
      let ffl = flo[lockband]
      let vfh = 1.4
      let ffh = fhi[lockband]
    end
  end
  let job = job + 1
end

* frequency step of one tail code at the lock point, each code settled from the trimmed state
let stepcode = chosen + 1
if stepcode > 15
  let stepcode = chosen - 1
end
let fcode = vector(2)
if lockband >= 0
  alterparam band = $&lockband
  alterparam vc = $&vlock
  let k = 0
  while k < 2
    if k = 0
      alterparam code = $&chosen
    else
      alterparam code = $&stepcode
    end
    reset
    tran 5p 200n 180n 5p
    let vd = v(TP) - v(TN)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=2
    meas tran tb when vd=0 rise=62
    if ta > 0 and tb > ta
      let fr = 60 / (tb - ta) / 1e6
      set freq = "$&fr"
    else
      set freq = 0
    end
    setplot const
    destroy all
    let fcode[k] = $freq
    let k = k + 1
  end
  if fcode[0] = 0 or fcode[1] = 0
    echo "no oscillation in the tail step runs"
    let failed = failed + 1
  else
    let fchosen = fcode[0]
    let fstep = fcode[1]
    let tailstep = abs((fstep - fchosen) / (stepcode - chosen))
    echo "tail step: code $&chosen at $&fchosen MHz, code $&stepcode at $&fstep MHz"
    echo "tail_step_mhz = $&tailstep"
  end
end

* TRACK offsets from code 16 at the lock band and 0.9 V, 16 cycles each
* Each code is parsed again, because a source altered in place gave runs at ss that
* started from another state and read about 6 MHz apart from the parsed ones.
* The ladder's largest steps come at its carries, so codes 7, 15 and 23 run beside 8, 16 and 24.
let trackcode = vector(10)
let trackcode[0] = 16
let trackcode[1] = 0
let trackcode[2] = 1
let trackcode[3] = 8
let trackcode[4] = 24
let trackcode[5] = 30
let trackcode[6] = 31
let trackcode[7] = 7
let trackcode[8] = 15
let trackcode[9] = 23
let ftrack = vector(10)
if lockband >= 0
  alterparam band = $&lockband
  alterparam vc = 0.9
  alterparam code = $&chosen
  let k = 0
  while k < 10
    let c = trackcode[k]
    alterparam track = $&c
    reset
    tran 5p 7.5n 0 5p
    let vd = v(TP) - v(TN)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=6
    meas tran tb when vd=0 rise=22
    if ta > 0 and tb > ta
      let fr = 16 / (tb - ta) / 1e6
      set freq = "$&fr"
    else
      set freq = 0
    end
    rusage tranpoints trantime
    setplot const
    destroy all
    let ftrack[k] = $freq
    if ftrack[k] = 0
      echo "no oscillation at TRACK code $&c"
      let failed = failed + 1
    end
    echo "track code $&c: $freq MHz"
    let k = k + 1
  end
  if vecmin(ftrack) > 0
    let offsets = ftrack - ftrack[0]
    let k = 1
    while k < 10
      let c = trackcode[k]
      let o = offsets[k]
      set cn = "$&c"
      echo "track_offset_c{$cn}_mhz = $&o"
      let k = k + 1
    end
    * largest step of one code: 0 to 1, the carries 7 to 8, 15 to 16 and 23 to 24, and 30 to 31
    let lower = vector(5)
    let upper = vector(5)
    let lower[0] = 1
    let upper[0] = 2
    let lower[1] = 7
    let upper[1] = 3
    let lower[2] = 8
    let upper[2] = 0
    let lower[3] = 9
    let upper[3] = 4
    let lower[4] = 5
    let upper[4] = 6
    let trackstep = 0
    let k = 0
    while k < 5
      let a = lower[k]
      let b = upper[k]
      let ca = trackcode[a]
      let cb = trackcode[b]
      let s = abs(ftrack[b] - ftrack[a])
      echo "track step $&ca to $&cb: $&s MHz"
      if s > trackstep
        let trackstep = s
      end
      let k = k + 1
    end
    echo "track_step_mhz = $&trackstep"
  end

  * filter time constant from the phase at 20 kHz, MSB driven, filter switched in
  * The magnitude gives a second reading; a second pole would part the two.
  alterparam track = 16
  alterparam tset = 0
  reset
  alter @vk4[acmag] = 1
  ac lin 1 10 10
  let h = v(Xvco.Xtrack.VT)
  let low = mag(h)
  set lowset = "$&low"
  setplot const
  destroy all
  ac lin 1 20k 20k
  let h = v(Xvco.Xtrack.VT)
  let high = mag(h)
  let phase = ph(h)
  set highset = "$&high"
  set phaseset = "$&phase"
  setplot const
  destroy all
  let w = 2 * pi * 20e3
  let ratio = $lowset / $highset
  let taupus = -1e6 * tan($phaseset) / w
  let taumus = 1e6 * sqrt(ratio * ratio - 1) / w
  echo "track filter: gain $lowset at 10 Hz, tau $&taupus us from phase, $&taumus us from magnitude"
  if taupus > 0 and abs(taumus - taupus) < 0.1 * taupus
    echo "track_tau_us = $&taupus"
  else
    echo "track filter is not first order"
    let failed = failed + 1
  end
end

let fmin = vecmin(flo)
let fmax = vecmax(fhi)
let overlap = 1e3
let k = 0
while k < 15
  let step = flo[k] - flo[k + 1]
  let o = 100 * (fhi[k + 1] - flo[k]) / step
  if o < overlap
    let overlap = o
  end
  let k = k + 1
end

echo "f_low_ghz = $&fmin"
echo "f_high_ghz = $&fmax"
echo "overlap_pct = $&overlap"
echo "lock_band = $&lockband"
echo "lock_vctrl_v = $&vlock"
if failed > 0
  echo "failed points = $&failed"
  quit 1
end
quit 0
.endc
.end
