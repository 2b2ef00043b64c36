poly resistors of the csa at one resistor corner
.include corner.inc

vf f 0 1
xf f 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=40.7
vs s 0 0.1
xs s 0 0 sky130_fd_pr__res_high_po_5p73 l=2.8

.control
set num_threads=1
op
let rf = 1/abs(i(vf))
let rs = 0.1/abs(i(vs))
echo "resistor xhigh_po_0p35 l=40.7 ohm $&rf high_po_5p73 l=2.8 ohm $&rs"
.endc
.end
