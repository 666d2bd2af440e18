time_amp residues in, C - R out, cycle after cycle on alternating pairs

*------------------------------------------------------------- models, cells and stimulus
* signoff.inc names the corner's models and the cells. stimulus.inc holds the trim code, the
* PWL sources of the control inputs and residue edges, and, in .control, ncycles, tfirst,
* period, tstop and tmax. Cycle k integrates its residue in pair B (k even) or A (k odd),
* toggles dis_b at tfirst + k period and discharges that pair 0.6 ns later.
.include signoff.inc
.include stimulus.inc

*------------------------------------------------------------- amplifier, drivers and comparators
.include time_amp_fixture.inc

.control
set num_threads=1
save vdd cmpm cmpr vrst vthm vthr start_r
tran 1p $tstop 0 $tmax
meas tran vdd_v find v(vdd) at=0.1n
let level = 0.5*vdd_v
let tlev = $tfirst - 0.5e-9
meas tran vrst_v avg v(vrst) from=$&tlev to=$tfirst
meas tran vthm_v avg v(vthm) from=$&tlev to=$tfirst
meas tran vthr_v avg v(vthr) from=$&tlev to=$tfirst
echo "levels $&vrst_v $&vthm_v $&vthr_v"
* the pedestal, discharged from the first go pulse before cycle 0
let tped = $tfirst - $period + 0.1e-9
meas tran tr_p when v(cmpr)=$&level rise=1 td=$&tped
meas tran tc_p when v(cmpm)=$&level rise=1 td=$&tped
let ped_ps = (tc_p - tr_p)*1e12
echo "pedestal $&ped_ps"
let k = 0
while k < $ncycles
  let tb = $tfirst + k*$period
  let tg = tb + 0.6e-9
  meas tran tgo when v(start_r)=$&level rise=1 td=$&tb
  meas tran tr when v(cmpr)=$&level rise=1 td=$&tb
  meas tran tc when v(cmpm)=$&level rise=1 td=$&tb
  let cr_ps = (tc - tr)*1e12
  let rep_ps = (tr - tgo)*1e12
  echo "cycle $&k $&cr_ps $&rep_ps"
  let k = k + 1
end
.endc
.end
