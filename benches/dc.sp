whole modulator, dc input
* reset for five cycles, released in the middle of phase 2; cycle 0 starts at 500 ns

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/rinzo.spice

vsup vdd 0 {vdd}
vcm ncm0 0 {vcm}
rcm ncm0 ncm 10
vrefp refp0 0 {vcm+vref/2}
rrefp refp0 refp 10
vrefn refn0 0 {vcm-vref/2}
rrefn refn0 refn 10
vinp inp0 0 {vcm+vin*vref/4}
rinp inp0 inp 100
vinn inn0 0 {vcm-vin*vref/4}
rinn inn0 inn 100

vclk clk0 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} 475n {vdd} 475.1n 0)
rrst rst0 rst 1k
vpd pd 0 0
vtz tz 0 0
vth th 0 0

xdut vdd 0 inp inn refp refn ncm clk pd rst tz th dout rinzo
cdout dout 0 50f

.control
save v(dout) v(inp) v(inn) v(refp) v(refn)
tran 1n 16.6u
let vind = v(inp)-v(inn)
let vrefd = v(refp)-v(refn)
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(dout) vind vrefd
.endc
.end
