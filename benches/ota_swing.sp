ota_swing: OTA gain against output offset, in each cell's network (architecture section 5, finding R9)
* The netlist is ota_loop's (the OTA copies in their cells' networks with the real bias block); this
* deck reads only the gain against output offset, apart from ota_loop so that an operating point that
* fails at a large offset voids only these figures. Prints, for each transfer-phase copy (A1, B1, A2,
* B2) and as the lowest over them:
*   gain_075_db   the lower of the gains at -0.75 and +0.75 V differential output
*   swing_6db_v   the smallest |vod| at which the gain is 6 dB under its gain at vod = 0
* The gain d vout / d vS is read from a 100 Hz AC point (the DC servo is open there) with the servo's
* target vod moved with alter. The four transfer-phase copies move together, each to its own target,
* and one point reads all four (their operating points are independent); the hold-phase copies and the
* gm copy stay at vod = 0, because with all nine moved to +-0.75 V the operating point did not converge
* at ss. Should a joint point fail, each copy is read alone, the others at vod = 0. A failed analysis
* leaves no plot: each reading starts from an empty set of plots and a sentinel, and a copy whose
* analysis failed is named, its figure is not printed, and the deck prints no row figure.
.include $ROOT/benches/ota_network.spice

.control
set num_threads=1
alterparam icg=0
alterparam ids=1
reset
* The copies share no node but ideal supplies (each has its own bias instance), so a copy's operating
* point does not depend on the other copies' targets: one AC point reads all four copies, each at its
* own target t_<copy>, into g_<copy>; should that point fail, each copy is read alone, the others at 0.
* Values that outlive a reading are kept in the const plot (destroy all keeps it); a failed analysis
* leaves const current, so its copies read the sentinel gx_<copy> = -1000.
set copies = ( xa1p2 xb1p2 xa2p2 xb2p2 )
setplot const
foreach c $copies
  let gx_{$c} = -1000
end
let failed = 0
let g75min = 1000
let swmin = 0.9
* gain at vod = 0, -0.75 and +0.75 V
foreach vt 0 -0.75 0.75
  foreach c $copies
    let t_{$c} = $vt
  end
  foreach c $copies
    let tv = t_{$c}
    alter @vod{$c}[dc] = $&tv
  end
  destroy all
  let gx = -1000
  ac lin 1 100 100
  set p = $curplot
  foreach c $copies
    let gx_{$c} = db(mag((v({$c}.op) - v({$c}.on)) / (v({$c}.sp) - v({$c}.sn))))
  end
  setplot const
  let joint = 1
  foreach c $copies
    let g_{$c} = {$p}.gx_{$c}
    let gx = g_{$c}
    if gx < -999
      let joint = 0
    end
  end
  if joint = 0
    foreach c $copies
      foreach d $copies
        alter @vod{$d}[dc] = 0
      end
      let tv = t_{$c}
      alter @vod{$c}[dc] = $&tv
      destroy all
      ac lin 1 100 100
      set p = $curplot
      let gx_{$c} = db(mag((v({$c}.op) - v({$c}.on)) / (v({$c}.sp) - v({$c}.sn))))
      setplot const
      let g_{$c} = {$p}.gx_{$c}
    end
  end
  foreach c $copies
    let gx = g_{$c}
    if gx < -999
      echo "ota_swing: copy $c, vod $vt V: the analysis failed"
      let failed = 1
    end
    if $vt = 0
      let g0_{$c} = gx
    else
      if gx < g75min
        let g75min = gx
      end
    end
    echo "copy $c vod $vt gain_db" $&gx
  end
end
* 6 dB swing: on each side, bisection between 0.3 and 0.9 V (4 steps, 37.5 mV) for the smallest
* |vod| at which the gain is 6 dB under its gain at vod = 0; the first failing bound is kept
foreach sg 1 -1
  foreach c $copies
    let lo_{$c} = 0.3
    let hi_{$c} = 0.9
  end
  repeat 4
    foreach c $copies
      let mid_{$c} = (lo_{$c} + hi_{$c}) / 2
      let t_{$c} = $sg * mid_{$c}
    end
    foreach c $copies
      let tv = t_{$c}
      alter @vod{$c}[dc] = $&tv
    end
    destroy all
    let gx = -1000
    ac lin 1 100 100
    set p = $curplot
    foreach c $copies
      let gx_{$c} = db(mag((v({$c}.op) - v({$c}.on)) / (v({$c}.sp) - v({$c}.sn))))
    end
    setplot const
    let joint = 1
    foreach c $copies
      let g_{$c} = {$p}.gx_{$c}
      let gx = g_{$c}
      if gx < -999
        let joint = 0
      end
    end
    if joint = 0
      foreach c $copies
        foreach d $copies
          alter @vod{$d}[dc] = 0
        end
        let tv = t_{$c}
        alter @vod{$c}[dc] = $&tv
        destroy all
        ac lin 1 100 100
        set p = $curplot
        let gx_{$c} = db(mag((v({$c}.op) - v({$c}.on)) / (v({$c}.sp) - v({$c}.sn))))
        setplot const
        let g_{$c} = {$p}.gx_{$c}
      end
    end
    foreach c $copies
      let gx = g_{$c}
      let tv = t_{$c}
      if gx < -999
        echo "ota_swing: copy $c, vod" $&tv "V: the analysis failed"
        let failed = 1
      end
      let dg = g_{$c} - g0_{$c} + 6
      if dg < 0
        let hi_{$c} = mid_{$c}
      else
        let lo_{$c} = mid_{$c}
      end
    end
  end
  foreach c $copies
    let lo = lo_{$c}
    let hi = hi_{$c}
    echo "copy $c swing6 side" $sg "pass" $&lo "fail" $&hi
    if hi < swmin
      let swmin = hi
    end
  end
end
if failed = 0
  echo "gain_075_db = $&g75min"
  if swmin < 0.89
    echo "swing_6db_v = $&swmin"
  else
    echo "swing_6db_v: above 0.9 V, not printed"
  end
else
  echo "ota_swing: an analysis failed; no figure printed"
end
.endc
.end
