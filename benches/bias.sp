bias_ref start-up from power-down release and from a supply ramp, and the comparator tails it feeds

*-------------------------------------------------------------------
* supplies and power-down drive
*-------------------------------------------------------------------
.param tramp=200n
VDDP  vddp 0 pwl(0 0 {tramp} {vdd})
VDDA  vdda 0 {vdd}
VPD   pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 600n 0 600.1n {vdd})
RPD   pdsrc pdin 1k
XDI   pdn pdin vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDJ   pdn pdin 0    0    sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDK   pd  pdn  vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL   pd  pdn  0    0    sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*-------------------------------------------------------------------
* reference released by pd, and one on a supply ramp
*-------------------------------------------------------------------
X1    vdda 0 pd ta1 cm1 cr1 dl1 ar1 vrst1 vthm1 vthr1 bias_ref
X2    vddp 0 0  ta2 cm2 cr2 dl2 ar2 vrst2 vthm2 vthr2 bias_ref

* next-stage diodes
VM1   ta1 ta1m 0
XL1   ta1m ta1m 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the two comparators on their bias outputs, input above the threshold so the outputs rest low
VIN1  vin1 0 0.9
XCM1  vdda 0 pd 0 cm1 vthm1 vin1 cmo1 comparator
XCR1  vdda 0 pd 0 cr1 vthr1 vin1 cro1 comparator
XL4   dl1 dl1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5   ar1 ar1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VM2   ta2 ta2m 0
XL6   ta2m ta2m 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7   cm2 cm2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8   cr2 cr2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9   dl2 dl2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL10  ar2 ar2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(VM1) i(VM2) v(vrst1) v(vthm1) i(VDDA)
save @m.xcm1.xm6.msky130_fd_pr__pfet_01v8[id] @m.xcr1.xm6.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 700n

* settled values
meas tran ifinal1 avg i(VM1) from=500n to=590n
meas tran ifinal2 avg i(VM2) from=500n to=590n
meas tran vrst avg v(vrst1) from=500n to=590n
meas tran vth avg v(vthm1) from=500n to=590n
meas tran ioff avg i(VDDA) from=650n to=700n

* waveforms for the start-up figures
set wr_singlescale
wrdata bias_startup.txt i(VM1) i(VM2)
wrdata comparator_tails.txt @m.xcm1.xm6.msky130_fd_pr__pfet_01v8[id] @m.xcr1.xm6.msky130_fd_pr__pfet_01v8[id]

let current_ua = abs(ifinal1) * 1e6
let vrst_v = vrst
let vth_v = vth
let off_ua = abs(ioff) * 1e6
echo "current_ua = $&current_ua"
echo "vrst_v = $&vrst_v"
echo "vth_v = $&vth_v"
echo "off_ua = $&off_ua"
.endc
.end
