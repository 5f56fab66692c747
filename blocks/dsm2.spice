.include int2.spice

.subckt dsm2 INP INN REFP REFN VCM VCMI IBIAS CLK RST BIT VDD VSS

XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen
XRST CLK RST RSTI VDD VSS rstsync
XBIAS IBIAS IB1 IB2 IBC VDD VSS bias
XINT1 INP INN V1P V1N REFP REFN VCM VCMI Y YB RSTI IB1 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS int1
XINT2 V1P V1N V2P V2N REFP REFN VCM VCMI Y YB RSTI IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS int2
XCOMP V2P V2N P1 P1B RSTI Y YB BIT IBC VDD VSS comp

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
CWRSTI RSTI VSS 30f
CWIB1 IB1 VSS 10f
CWIB2 IB2 VSS 10f
CWIBC IBC VSS 10f

.ends dsm2
