mim_cc: capacitance of each filter node to everything else
* One node at a time carries 1 V AC; the other nodes and vss sit at AC ground through
* 0 V sources, so the AC current into the driven node is j 2 pi f C, C counting the
* unit capacitors, the node's wiring to vss and its coupling to the other two nodes.
* C = |Im(I)| / (2 pi f) at 100 kHz, where the plates' series resistance (well under
* 1 ohm against 265 kohm of a 6 pF reactance) is out of sight.
* The nodes rest at vdd/2, the filter's common mode; the MiM model has no voltage term.
Vc0 c0 0 {vdd/2} ac 0
Vc1 c1 0 {vdd/2} ac 0
Vc2 c2 0 {vdd/2} ac 0
Vss vss 0 0
Xdut c0 c1 c2 vss mim_cc
.control
set num_threads=1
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
let c0_over_c2 = $c0v / c2_pf
let c1_over_c2 = $c1v / c2_pf
print c0_over_c2
print c1_over_c2
.endc
.end
