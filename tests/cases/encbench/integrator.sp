* encbench: an ideal integrator with two white current noises at its input
.param detector=10e-12 feedback=1e-12 inner=1e6 bench=3e6 step=0.01 injection=0.7e-12 gain=1e6 peaking=25e-9
.csparam injected={step*injection}
.temp 27

.subckt dut in out
rp1_2 in 0 {inner}
eamp out 0 in 0 {-gain}
cf in out {feedback}
.ends

vq q 0 dc 0 ac 1 pwl(0 0 10n 0 15n {step})
cinj q in {injection}
cdetector in 0 {detector}
rnoisep in 0 {bench}
xdut in amp dut

* noiseless CR-RC shaper, buffered between its two halves
eshape1 high 0 amp 0 1
cshape1 high differentiated 1p
rshape1 differentiated 0 {peaking/1p} noisy=0
eshape2 low 0 differentiated 0 1
rshape2 low shaped {peaking/1p} noisy=0
cshape2 shaped 0 1p

.control
set filetype=binary
noise v(shaped) vq dec 20 1k 10g 1
setplot noise2
write noise.raw all
tran 0.05n 300n
let charge = injected
write charge.raw time v(shaped) charge
.endc
.end
