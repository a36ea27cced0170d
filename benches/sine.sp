whole modulator, sine input
* -6 dBFS, one period in 256 cycles, phase zero at the start of cycle 0 (800 ns)

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/rinzo.spice
.include benches/modulator_frame.inc

vinp inp0 0 sin({vcm} {vref/4} 39.0625k 800n)
vinn inn0 0 sin({vcm} {-vref/4} 39.0625k 800n)
vrst rst0 0 pwl(0 0 20n {vdd} 775n {vdd} 775.1n 0)
vpd pd0 0 0
vtz tz0 0 0
vth th0 0 0

.control
save v(dout) v(inp) v(inn) v(refp) v(refn)
tran 5n 26.5u uic
let vind = v(inp)-v(inn)
let vrefd = v(refp)-v(refn)
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(dout) vind vrefd
.endc
.end
