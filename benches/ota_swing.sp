ota_swing: OTA gain against output offset, in each cell's network (architecture section 5, finding R9)
.include $ROOT/benches/ota_network.spice
* 1e12 ohm from every node to ground, as in ota_loop: the CMFB plates reach DC only through off switches,
* and without it some operating points of the search fell to a failed transient op (ff, 1.89 V, -40 C at
* the crossings; tt with a lower PCAS). The gains read the same to 0.002 dB with and without it (tt, ss_hot)
.option rshunt=1e12
* the network's four transfer-phase copies only (the hold-phase and gm copies are ota_loop's): each point
* solves four copies, not nine. One copy's servo moved at a time: with all nine at +-0.75 V the operating
* point did not converge at ss, and with the four moved together not at ss_hot, vod -0.75 V (kagres design
* failures, CI time)

.control
set num_threads=1
alterparam icg=0
alterparam ids=1
reset
set failed = 0
set g75min = 1000
set swmin = 0.9
foreach c xa1p2 xb1p2 xa2p2 xb2p2
  * vod = 0, -0.75 and +0.75 V
  foreach vt 0 -0.75 0.75
    alter @vod{$c}[dc] = $vt
    destroy all
    let gx = -1000
    ac lin 1 100 100
    let gx = db(mag((v({$c}.op) - v({$c}.on)) / (v({$c}.sp) - v({$c}.sn))))
    set gv = "$&gx"
    if $gv < -999
      echo "ota_swing: copy $c, vod $vt V: the analysis failed"
      set failed = 1
    end
    if $vt = 0
      set g0 = $gv
    else
      if $gv < $g75min
        set g75min = $gv
      end
    end
    echo "copy $c vod $vt gain_db $gv"
  end
  * 6 dB swing: on each side, bisection between 0.3 and 0.9 V (4 steps, 37.5 mV) for the smallest
  * |vod| at which the gain is 6 dB under its gain at vod = 0; the first failing bound is kept
  foreach sg 1 -1
    set lo = 0.3
    set hi = 0.9
    repeat 4
      let mid = ($lo + $hi) / 2
      let vt = $sg * mid
      set mid = "$&mid"
      set vt = "$&vt"
      alter @vod{$c}[dc] = $vt
      destroy all
      let gx = -1000
      ac lin 1 100 100
      let gx = db(mag((v({$c}.op) - v({$c}.on)) / (v({$c}.sp) - v({$c}.sn))))
      set gv = "$&gx"
      if $gv < -999
        echo "ota_swing: copy $c, vod $vt V: the analysis failed"
        set failed = 1
      end
      let dg = $gv - $g0 + 6
      if dg < 0
        set hi = $mid
      else
        set lo = $mid
      end
    end
    echo "copy $c swing6 side" $sg "pass" $lo "fail" $hi
    if $hi < $swmin
      set swmin = $hi
    end
  end
  alter @vod{$c}[dc] = 0
end
if $failed = 0
  * gain_075_db: the lower of the gains at -0.75 and +0.75 V, lowest copy; swing_6db_v: the smallest |vod|
  * where the gain is 6 dB under its vod = 0 gain
  echo "gain_075_db = $g75min"
  if $swmin < 0.89
    echo "swing_6db_v = $swmin"
  else
    echo "swing_6db_v: above 0.9 V, not printed"
  end
else
  echo "ota_swing: an analysis failed; no figure printed"
end
.endc
.end
