whole modulator, wake-up from power-down
* run pd: PD high from the start until 20.075 us; run ref: PD never rises.
* In both, RST is high until 22.075 us, the input is zero and the clock runs

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/rinzo.spice
.include benches/modulator_frame.inc

.param pdon=1
vinp inp0 0 pwl(0 0 20n {vcm})
vinn inn0 0 pwl(0 0 20n {vcm})
vrst rst0 0 pwl(0 0 20n {vdd} 22.075u {vdd} 22.0751u 0)
vpd pd0 0 pwl(0 0 20n {vdd*pdon} 20.075u {vdd*pdon} 20.0751u 0)
vtz tz0 0 0
vth th0 0 0

.control
set wr_singlescale
set wr_vecnames
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(dout)
tran 5n 25.4u uic
wrdata wake_pd.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(dout)
alterparam pdon=0
reset
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(dout)
tran 5n 25.4u uic
wrdata wake_ref.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(dout)
.endc
.end
