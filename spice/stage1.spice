* ==============================================================================
* stage1.spice  Stage-one MDAC with its sub-ADC and clocks
* ==============================================================================
.include core.spice
.include mdac.spice
.include comparator.spice
.include ladder.spice
.include bias.spice
.include clockgen.spice
.include encoder.spice

.subckt stage1 VDD DVDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK VOUTP VOUTN T5 T4 T3 T2 T1 T0

* ------------------------------------------------------------------------------
* Residue path
* ------------------------------------------------------------------------------
* SUMP holds the VINP-side top plates and feeds the amplifier's INN
XCORE VDD VSS SUMN SUMP VOUTP VOUTN CM CM VBCM P1 P1B P2 P2B VCM IBN IBP core
XMDAC VDD VSS VINP VINN VREFP VREFN VCM VCMI SUMP SUMN VOUTP VOUTN P1 P1B P1E P1EB DEN DENB
+ SP0 SP1 SP2 SPB0 SPB1 SPB2 SZ0 SZ1 SZ2 SZB0 SZB1 SZB2 SN0 SN1 SN2 SNB0 SNB1 SNB2 mdac

* ------------------------------------------------------------------------------
* Sub-ADC
* ------------------------------------------------------------------------------
XLAD  VREFP VREFN VSS R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 ladder

XC0   VDD VSS VINP VINN R3  R13 P1E P1EB P1L P1LB P2 P2B STB T0 TB0 IB0 VBI comparator
XC1   VDD VSS VINP VINN R5  R11 P1E P1EB P1L P1LB P2 P2B STB T1 TB1 IB1 VBI comparator
XC2   VDD VSS VINP VINN R7  R9  P1E P1EB P1L P1LB P2 P2B STB T2 TB2 IB2 VBI comparator
XC3   VDD VSS VINP VINN R9  R7  P1E P1EB P1L P1LB P2 P2B STB T3 TB3 IB3 VBI comparator
XC4   VDD VSS VINP VINN R11 R5  P1E P1EB P1L P1LB P2 P2B STB T4 TB4 IB4 VBI comparator
XC5   VDD VSS VINP VINN R13 R3  P1E P1EB P1L P1LB P2 P2B STB T5 TB5 IB5 VBI comparator

XENC  DVDD VSS T0 T1 T2 T3 T4 T5 DEN DENB SP0 SP1 SP2 SZ0 SZ1 SZ2 SN0 SN1 SN2
+ SPB0 SPB1 SPB2 SZB0 SZB1 SZB2 SNB0 SNB1 SNB2 encoder

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------
XBIAS VDD VSS IBIAS IBN IBP IB0 IB1 IB2 IB3 IB4 IB5 VCMI VBCM VBI bias
XCLK  DVDD VSS CLK P1 P1B P1E P1EB P1L P1LB P2 P2B STB DEN DENB clockgen

XW VSS VINP VINN VREFP VREFN VCM VOUTP VOUTN SUMP SUMN CM VCMI VBCM IBN IBP
+ IB0 IB1 IB2 IB3 IB4 IB5 P1 P1B P1E P1EB P1L P1LB P2 P2B STB DEN DENB
+ T0 T1 T2 T3 T4 T5 SP0 SP1 SP2 SPB0 SPB1 SPB2 SZ0 SZ1 SZ2 SZB0 SZB1 SZB2
+ SN0 SN1 SN2 SNB0 SNB1 SNB2 stage1_wires
.ends stage1

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
.subckt stage1_wires VSS VINP VINN VREFP VREFN VCM VOUTP VOUTN SUMP SUMN CM VCMI VBCM IBN IBP
+ IB0 IB1 IB2 IB3 IB4 IB5 P1 P1B P1E P1EB P1L P1LB P2 P2B STB DEN DENB
+ T0 T1 T2 T3 T4 T5 SP0 SP1 SP2 SPB0 SPB1 SPB2 SZ0 SZ1 SZ2 SZB0 SZB1 SZB2
+ SN0 SN1 SN2 SNB0 SNB1 SNB2
* pins to the array and the six comparators
CVINP  VINP  VSS 30f
CVINN  VINN  VSS 30f
CVREFP VREFP VSS 20f
CVREFN VREFN VSS 20f
CVCM   VCM   VSS 20f
* residue to the pins, short summing-node stubs into the core
CVOUTP VOUTP VSS 15f
CVOUTN VOUTN VSS 15f
CSUMP  SUMP  VSS 3f
CSUMN  SUMN  VSS 3f
CCM    CM    VSS 3f
* bias lines
CVCMI  VCMI  VSS 8f
CVBCM  VBCM  VSS 5f
CIBN   IBN   VSS 8f
CIBP   IBP   VSS 8f
CIB0   IB0   VSS 10f
CIB1   IB1   VSS 10f
CIB2   IB2   VSS 10f
CIB3   IB3   VSS 10f
CIB4   IB4   VSS 10f
CIB5   IB5   VSS 10f
* phases across the array and the comparator row
CP1    P1    VSS 40f
CP1B   P1B   VSS 40f
* P1E and P1EB run to the summing-node gates and along the comparator row
CP1E   P1E   VSS 35f
CP1EB  P1EB  VSS 35f
CP2    P2    VSS 30f
CP2B   P2B   VSS 30f
CSTB   STB   VSS 25f
CP1L   P1L   VSS 25f
CP1LB  P1LB  VSS 25f
CDEN   DEN   VSS 20f
CDENB  DENB  VSS 20f
* decisions and selects
CT0    T0    VSS 8f
CT1    T1    VSS 8f
CT2    T2    VSS 8f
CT3    T3    VSS 8f
CT4    T4    VSS 8f
CT5    T5    VSS 8f
CSP0   SP0   VSS 10f
CSP1   SP1   VSS 10f
CSP2   SP2   VSS 10f
CSPB0  SPB0  VSS 10f
CSPB1  SPB1  VSS 10f
CSPB2  SPB2  VSS 10f
CSZ0   SZ0   VSS 10f
CSZ1   SZ1   VSS 10f
CSZ2   SZ2   VSS 10f
CSZB0  SZB0  VSS 10f
CSZB1  SZB1  VSS 10f
CSZB2  SZB2  VSS 10f
CSN0   SN0   VSS 10f
CSN1   SN1   VSS 10f
CSN2   SN2   VSS 10f
CSNB0  SNB0  VSS 10f
CSNB1  SNB1  VSS 10f
CSNB2  SNB2  VSS 10f
.ends stage1_wires
