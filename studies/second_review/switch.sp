transmission gate on-resistance against the passed voltage
.include corner.inc
.param scale=1

vdd vdd 0 {supply}
va a 0 0.9
vd b a 1m
xn a vdd b 0 sky130_fd_pr__nfet_01v8 w={2*scale} l=0.15 nf=1
xp a 0 b vdd sky130_fd_pr__pfet_01v8 w={4*scale} l=0.15 nf=1

.control
set num_threads=1

* thresholds at 0.9 V
op
let vth_n = @m.xn.msky130_fd_pr__nfet_01v8[vth]
let vth_p = abs(@m.xp.msky130_fd_pr__pfet_01v8[vth])
echo "result threshold at 0.9 V nfet $&vth_n pfet $&vth_p"

* on-resistance for widths of 1 to 16 times 2 um and 4 um
* The sweep covers 0.6 to 1.2 V, the span of the reference and input switches around 0.9 V.
foreach s 1 2 4 6 8 12 16
  alterparam scale=$s
  reset
  dc va 0.59 1.21 0.005
  let r = 1m/abs(i(vd))
  meas dc r_low find r at=0.6
  meas dc r_mid find r at=0.9
  meas dc r_high find r at=1.2
  let r_max = maximum(r)
  let wn = 2*$s
  let wp = 4*$s
  echo "result nfet_w $&wn pfet_w $&wp ohm_at_0.6V $&r_low at_0.9V $&r_mid at_1.2V $&r_high max $&r_max"
end
.endc
.end
