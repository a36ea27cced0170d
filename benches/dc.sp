whole modulator, dc input
* reset for eight cycles, released in the middle of phase 2; cycle 0 starts at 800 ns

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/rinzo.spice
.include benches/modulator_frame.inc

vinp inp0 0 pwl(0 0 20n {vcm+vin*vref/2})
vinn inn0 0 pwl(0 0 20n {vcm-vin*vref/2})
vrst rst0 0 pwl(0 0 20n {vdd} 775n {vdd} 775.1n 0)
vpd pd0 0 0
vtz tz0 0 0
vth th0 0 0

.control
save v(dout) v(inp) v(inn) v(refp) v(refn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(ncm)
tran 5n 16.9u uic
let vind = v(inp)-v(inn)
let vrefd = v(refp)-v(refn)
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(dout) vind vrefd v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(ncm)
.endc
.end
