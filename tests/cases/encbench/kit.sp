* encbench: kit devices inside the bench's instance of the amplifier
.param step=0.01 injection=0.7e-12 peaking=25e-9
.csparam injected={step*injection}
.temp 27

.subckt dut in out vdd
xm1_12 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2
xm1_13 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2
xm26a_3 out bias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
vbias bias 0 0.75
xrf1 in out 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends

vdd vdd 0 1.8
vq q 0 dc 0 ac 1 pwl(0 0 10n 0 15n {step})
cinj q in {injection}
cdetector in 0 10p
rnoisep in 0 10meg
xdut in amp vdd dut
cload amp 0 1p

* noiseless CR-RC shaper, buffered between its two halves
eshape1 high 0 amp 0 1
cshape1 high differentiated 1p
rshape1 differentiated 0 {peaking/1p} noisy=0
eshape2 low 0 differentiated 0 1
rshape2 low shaped {peaking/1p} noisy=0
cshape2 shaped 0 1p

.control
set filetype=binary
op
print v(in) v(amp) @m.xdut.xm1_12.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm26a_3.msky130_fd_pr__nfet_01v8[id]
noise v(shaped) vq dec 20 1k 10g 1
setplot noise2
write noise.raw all
tran 0.05n 1u
let charge = injected
write charge.raw time v(shaped) charge
.endc
.end
