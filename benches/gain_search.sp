time_amp gain trim search, bisection over the slice trim in one run

*------------------------------------------------------------- models, cells and stimulus
* signoff.inc names the corner's models and the cells. stimulus.inc holds the PWL sources of the
* search residues (0, 160, 80 and 40 ps, pairs B and A in turn) and, in .control, ncycles,
* tfirst, period, tstop, tmax, residues, vdd_v, target, lo and hi. A higher code lowers the gain.
* The trim sources are altered between transients, so the circuit is read once and every probe
* keeps the run's mismatch sample.
.include signoff.inc
.include stimulus.inc

*------------------------------------------------------------- amplifier, drivers and comparators
.include time_amp_fixture.inc

.control
set num_threads=1
save vdd cmpm cmpr start_r
set plo = 0
set phi = 0
let mid = floor(($lo + $hi)/2)
set code = "$&mid"
set busy = 1
while $busy > 0
  * trim inputs for this code
  let tb0 = $code - 2*floor($code/2)
  let tb1 = floor($code/2) - 2*floor($code/4)
  let tb2 = floor($code/4) - 2*floor($code/8)
  let tb3 = floor($code/8) - 2*floor($code/16)
  let tv0 = tb0*$vdd_v
  let tv1 = tb1*$vdd_v
  let tv2 = tb2*$vdd_v
  let tv3 = tb3*$vdd_v
  alter vt0 dc = $&tv0
  alter vt1 dc = $&tv1
  alter vt2 dc = $&tv2
  alter vt3 dc = $&tv3
  tran 1p $tstop 0 $tmax
  let level = 0.5*$vdd_v
  * C - R and the replica's delay from its go pulse, cycle by cycle
  compose xs values $residues
  let ys = 0*xs
  let k = 0
  while k < $ncycles
    let tb = $tfirst + k*$period
    meas tran tgo when v(start_r)=$&level rise=1 td=$&tb
    meas tran tr when v(cmpr)=$&level rise=1 td=$&tb
    meas tran tc when v(cmpm)=$&level rise=1 td=$&tb
    let cr_ps = (tc - tr)*1e12
    let rep_ps = (tr - tgo)*1e12
    let ys[k] = cr_ps
    echo "cycle $code $&k $&cr_ps $&rep_ps"
    let k = k + 1
  end
  * least-squares gain over the residues
  let slope = (mean(xs*ys) - mean(xs)*mean(ys))/(mean(xs*xs) - mean(xs)*mean(xs))
  let icept = mean(ys) - slope*mean(xs)
  echo "gain $code $&slope $&icept"
  * bisection: keep the code above the target as lo, the one below as hi
  if $code = $lo
    set plo = 1
  end
  if $code = $hi
    set phi = 1
  end
  if $hi - $lo > 1
    if slope > $target
      set lo = $code
      set plo = 1
    else
      set hi = $code
      set phi = 1
    end
  end
  * next code: the middle, or an end of the bracket that has no probe yet
  if $hi - $lo > 1
    let mid = floor(($lo + $hi)/2)
    set code = "$&mid"
  else
    if $plo = 0
      set code = $lo
    else
      if $phi = 0
        set code = $hi
      else
        set busy = 0
      end
    end
  end
  destroy all
end
echo "bracket $lo $hi"
.endc
.end
