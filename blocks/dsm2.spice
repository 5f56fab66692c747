.include int2.spice

.subckt dsm2 INP INN REFP REFN VCM VCMI IBIAS CLK RST BIT VDD VSS

XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen
XBIAS IBIAS IB1 IB2 IBC VDD VSS bias
XINT1 INP INN V1P V1N REFP REFN VCM VCMI Y YB RST IB1 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS int1
XINT2 V1P V1N V2P V2N REFP REFN VCM VCMI Y YB RST IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS int2
XCOMP V2P V2N P1 P1B RST Y YB BIT IBC VDD VSS comp

* wires between blocks
CWP1 P1 VSS 60f
CWP1B P1B VSS 60f
CWP1D P1D VSS 60f
CWP1DB P1DB VSS 60f
CWP2 P2 VSS 60f
CWP2B P2B VSS 60f
CWP2D P2D VSS 60f
CWP2DB P2DB VSS 60f
CWV1P V1P VSS 20f
CWV1N V1N VSS 20f
CWV2P V2P VSS 15f
CWV2N V2N VSS 15f
CWY Y VSS 30f
CWYB YB VSS 30f
CWIB1 IB1 VSS 10f
CWIB2 IB2 VSS 10f
CWIBC IBC VSS 10f

* estimated wires of the ota and switches inside int1, while it is a schematic
XWINT1XOTA V1P V1N XINT1.XOTA.OSP XINT1.XOTA.OSN XINT1.XOTA.FP XINT1.XOTA.FN XINT1.XOTA.S XINT1.XOTA.CMC VSS ota_wires
XWINT1XOTASOP XINT1.XOTA.XSOP.bottom XINT1.XOTA.XSOP.gate VSS bsw_wires
XWINT1XOTASON XINT1.XOTA.XSON.bottom XINT1.XOTA.XSON.gate VSS bsw_wires
XWINT1XOTASVP XINT1.XOTA.XSVP.bottom XINT1.XOTA.XSVP.gate VSS bsw_wires
XWINT1XOTASVN XINT1.XOTA.XSVN.bottom XINT1.XOTA.XSVN.gate VSS bsw_wires
XWINT1XOTASRV XINT1.XOTA.XSRV.bottom XINT1.XOTA.XSRV.gate VSS bsw_wires
XWINT1XSIP XINT1.XSIP.bottom XINT1.XSIP.gate VSS bsw_wires
XWINT1XSIN XINT1.XSIN.bottom XINT1.XSIN.gate VSS bsw_wires
XWINT1XDACPXREFP XINT1.XDACP.XREFP.bottom XINT1.XDACP.XREFP.gate VSS bsw_wires
XWINT1XDACPXREFN XINT1.XDACP.XREFN.bottom XINT1.XDACP.XREFN.gate VSS bsw_wires
XWINT1XDACNXREFP XINT1.XDACN.XREFP.bottom XINT1.XDACN.XREFP.gate VSS bsw_wires
XWINT1XDACNXREFN XINT1.XDACN.XREFN.bottom XINT1.XDACN.XREFN.gate VSS bsw_wires
XWINT1XSOUT XINT1.XSOUT.bottom XINT1.XSOUT.gate VSS bsw_wires

.ends dsm2
