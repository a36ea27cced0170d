* rinzo: second-order single-bit switched-capacitor delta-sigma modulator

.subckt rinzo VDD VSS INP INN VREFP VREFN VCM CLK PD RST TZ TH DOUT

xbias VDD VSS PD IB1 IB2 VCMI VBCM bias

xint1 VDD VSS INP INN VREFP VREFN VCM VCMI VBCM IB1 PD X2P X2N X1P X1N
+ P1 P1B P1D P1DB P1DI P1DIB P1DM P1DMB P1DZ P1DZB P1DH P1DHB
+ P2 P2B P2D P2DB P2DP P2DPB P2DN P2DNB R RB PK PKB integ1

xint2 VDD VSS X1P X1N VREFP VREFN VCM VCMI VBCM IB2 PD X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB R RB PK PKB integ2

xcmp VDD VSS X2P X2N STROBE RST PD D DB DOUT comparator

xclk VDD VSS CLK PD RST TZ TH D DB P1 P1B P1D P1DB P1DI P1DIB P1DM P1DMB
+ P1DZ P1DZB P1DH P1DHB P2 P2B P2D P2DB P2DP P2DPB P2DN P2DNB STROBE R RB PK PKB clockgen

* estimated wire loads between blocks
cwx1p X1P VSS 15f
cwx1n X1N VSS 15f
cwx2p X2P VSS 15f
cwx2n X2N VSS 15f
cwvcmi VCMI VSS 30f
cwvbcm VBCM VSS 20f
cwd D VSS 5f
cwdb DB VSS 5f
cwstrobe STROBE VSS 5f
cwp1 P1 VSS 30f
cwp1b P1B VSS 30f
cwp1d P1D VSS 20f
cwp1db P1DB VSS 20f
cwp2 P2 VSS 30f
cwp2b P2B VSS 30f
cwp2dp P2DP VSS 20f
cwp2dpb P2DPB VSS 20f
cwp2dn P2DN VSS 20f
cwp2dnb P2DNB VSS 20f
.ends rinzo
