ota_swing: OTA gain against output offset, in each cell's network (architecture section 5, finding R9)
* The netlist is ota_loop's (the OTA copies in their cells' networks with the real bias block); this
* deck reads only the gain against output offset, apart from ota_loop so that an operating point that
* fails at a large offset voids only these figures: gain_075_db (the lower of -0.75 and +0.75 V, over
* the copies) and swing_6db_v.
.include $ROOT/benches/ota_network.spice

.control
set num_threads=1
* gain against output offset (vod = 0 run only): the DC servo target is moved with alter and the
* gain d vout / d vS read from a 100 Hz AC point (the servo is open there); each operating point
* starts from the default tolerances, which the real bias block needs (a DC sweep at reltol 1e-6
* does not converge with it).
alterparam icg=0
alterparam ids=1
reset
alter @vod[dc] = 0
ac lin 1 100 100
  let ta = db(mag((v(xa1p2.op) - v(xa1p2.on)) / (v(xa1p2.sp) - v(xa1p2.sn))))
  let tb = db(mag((v(xb1p2.op) - v(xb1p2.on)) / (v(xb1p2.sp) - v(xb1p2.sn))))
  let tc = db(mag((v(xa2p2.op) - v(xa2p2.on)) / (v(xa2p2.sp) - v(xa2p2.sn))))
  let td = db(mag((v(xb2p2.op) - v(xb2p2.on)) / (v(xb2p2.sp) - v(xb2p2.sn))))
set g0a = "$&ta"
set g0b = "$&tb"
set g0c = "$&tc"
set g0d = "$&td"
echo "gain0_db" $g0a $g0b $g0c $g0d
* -0.75 V and +0.75 V
alter @vod[dc] = -0.75
ac lin 1 100 100
  let ta = db(mag((v(xa1p2.op) - v(xa1p2.on)) / (v(xa1p2.sp) - v(xa1p2.sn))))
  let tb = db(mag((v(xb1p2.op) - v(xb1p2.on)) / (v(xb1p2.sp) - v(xb1p2.sn))))
  let tc = db(mag((v(xa2p2.op) - v(xa2p2.on)) / (v(xa2p2.sp) - v(xa2p2.sn))))
  let td = db(mag((v(xb2p2.op) - v(xb2p2.on)) / (v(xb2p2.sp) - v(xb2p2.sn))))
let m1 = ta
if tb < m1
  let m1 = tb
end
if tc < m1
  let m1 = tc
end
if td < m1
  let m1 = td
end
set gm75 = "$&m1"
echo "gain_m075_db" $&ta $&tb $&tc $&td
alter @vod[dc] = 0.75
ac lin 1 100 100
  let ta = db(mag((v(xa1p2.op) - v(xa1p2.on)) / (v(xa1p2.sp) - v(xa1p2.sn))))
  let tb = db(mag((v(xb1p2.op) - v(xb1p2.on)) / (v(xb1p2.sp) - v(xb1p2.sn))))
  let tc = db(mag((v(xa2p2.op) - v(xa2p2.on)) / (v(xa2p2.sp) - v(xa2p2.sn))))
  let td = db(mag((v(xb2p2.op) - v(xb2p2.on)) / (v(xb2p2.sp) - v(xb2p2.sn))))
let m2 = ta
if tb < m2
  let m2 = tb
end
if tc < m2
  let m2 = tc
end
if td < m2
  let m2 = td
end
set gp75 = "$&m2"
echo "gain_p075_db" $&ta $&tb $&tc $&td
set g75 = $gm75
if $gp75 < $gm75
  set g75 = $gp75
end
* 6 dB swing: on each side, bisection between 0.3 and 0.9 V (4 steps, 37.5 mV: each step is an
* operating point, slow at ss cold) for the smallest |vod| at which any copy's gain is 6 dB under its
* gain at vod = 0; the first failing bound is kept
set swmin = 0.9
foreach sg 1 -1
  set lo = 0.3
  set hi = 0.9
  repeat 4
    let mid = ($lo + $hi) / 2
    let vt = $sg * mid
    set mid = "$&mid"
    set vt = "$&vt"
    alter @vod[dc] = $vt
    ac lin 1 100 100
    let ta = db(mag((v(xa1p2.op) - v(xa1p2.on)) / (v(xa1p2.sp) - v(xa1p2.sn))))
    let tb = db(mag((v(xb1p2.op) - v(xb1p2.on)) / (v(xb1p2.sp) - v(xb1p2.sn))))
    let tc = db(mag((v(xa2p2.op) - v(xa2p2.on)) / (v(xa2p2.sp) - v(xa2p2.sn))))
    let td = db(mag((v(xb2p2.op) - v(xb2p2.on)) / (v(xb2p2.sp) - v(xb2p2.sn))))
    let ta = ta - $g0a
    let tb = tb - $g0b
    let tc = tc - $g0c
    let td = td - $g0d
    let ma = ta
    if tb < ma
      let ma = tb
    end
    if tc < ma
      let ma = tc
    end
    if td < ma
      let ma = td
    end
    let ma = ma + 6
    if ma < 0
      set hi = $mid
    else
      set lo = $mid
    end
  end
  echo "swing6 side" $sg "pass" $lo "fail" $hi
  if $hi < $swmin
    set swmin = $hi
  end
end
echo "gain_075_db = $g75"
if $swmin < 0.89
  echo "swing_6db_v = $swmin"
else
  echo "swing_6db_v: above 0.9 V, not printed"
end
.endc
.end
