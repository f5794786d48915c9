cap testbench of mim_cc
* -----------------------------------------------------------------------------
* cap.sp  Capacitance of each mim_cc node
* -----------------------------------------------------------------------------

* nodes at the filter's common mode
* One node at a time carries 1 V AC with the others at AC ground, so C counts the units,
* the node's wiring and its coupling to the other two nodes.
Vc0   c0   0  {vdd/2} ac 0
Vc1   c1   0  {vdd/2} ac 0
Vc2   c2   0  {vdd/2} ac 0
Vss   vss  0  0

Xdut c0 c1 c2 vss mim_cc

.control
set num_threads=1

* C = |Im I| / (2 pi f) at 100 kHz
alter vc0 acmag = 1
ac lin 1 100k 100k
let c0_pf = abs(imag(i(vc0))) / (2 * pi * 100e3) * 1e12
print c0_pf
set c0v = "$&c0_pf"
alter vc0 acmag = 0

alter vc1 acmag = 1
ac lin 1 100k 100k
let c1_pf = abs(imag(i(vc1))) / (2 * pi * 100e3) * 1e12
print c1_pf
set c1v = "$&c1_pf"
alter vc1 acmag = 0

alter vc2 acmag = 1
ac lin 1 100k 100k
let c2_pf = abs(imag(i(vc2))) / (2 * pi * 100e3) * 1e12
print c2_pf

* ratios
let c0_over_c2 = $c0v / c2_pf
let c1_over_c2 = $c1v / c2_pf
print c0_over_c2
print c1_over_c2
.endc
.end
