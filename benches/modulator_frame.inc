* supplies, reference, clock and the modulator, shared by the whole-modulator decks;
* each deck adds its own inp0/inn0, rst0, pd0, tz0 and th0 sources.
* Supply, common mode and reference ramp up from 0 V in 20 ns and the decks run
* with uic, because the operating point does not converge at slow_cold

vsup vdd 0 pwl(0 0 20n {vdd})
* VCM, VREFP and VREFN come through 10 ohm with 100 pF of decoupling at each pin, as a
* system decouples its reference inputs; with 10 ohm alone ngspice stopped on node ncm
vcm ncm0 0 pwl(0 0 20n {vcm})
rcm ncm0 ncm 10
ccm ncm 0 100p
vrefp refp0 0 pwl(0 0 20n {vcm+vref/2})
rrefp refp0 refp 10
crefp refp 0 100p
vrefn refn0 0 pwl(0 0 20n {vcm-vref/2})
rrefn refn0 refn 10
crefn refn 0 100p
rinp inp0 inp 100
rinn inn0 inn 100

vclk clk0 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk0 clk 50
rrst rst0 rst 1k
rpd pd0 pd 1k
rtz tz0 tz 1k
rth th0 th 1k

xdut vdd 0 inp inn refp refn ncm clk pd rst tz th dout rinzo
cdout dout 0 50f

* the loop's decisions match a reltol=1e-4 run, at 2.5 times the speed
.option reltol=1e-3
