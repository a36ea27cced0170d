ota1 open-loop gain
* the common-mode and differential loops are closed at dc only, through slow servos,
* so the ac response is the open-loop one

vsup vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib ib2 cmi bcm bias
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1
vcm ncm 0 {vcm}

xota vdd 0 inp inn outp outn cmc ib pd ota1
cl1 outp 0 0.5p
cl2 outn 0 0.5p

edm dmx 0 vol='-0.3*tanh((v(outp)-v(outn))*100)'
rdm dmx dm 1e6
cdm dm 0 1
einp inp1 0 vol='v(cmi)+v(dm)/2'
einn inn1 0 vol='v(cmi)-v(dm)/2'
vap inp2 inp1 dc 0 ac 0.5
van inn2 inn1 dc 0 ac -0.5
rsp inp2 inp 1k
rsn inn2 inn 1k

ecm cmx 0 vol='{vdd}/2+{vdd}/2*tanh(((v(outp)+v(outn))/2-{vcm})*100)'
rcm cmx cmc 1e6
ccm cmc 0 1

.control
op
let ocm_error = abs((v(outp)+v(outn))/2-v(ncm))
if ocm_error > 0.01
  echo "output common mode not at vcm"
  quit 1
end
ac dec 10 1 1g
let ad = (v(outp)-v(outn))/(v(inp)-v(inn))
let gdb = db(ad)
meas ac gain_db find gdb at=10
.endc
.end
