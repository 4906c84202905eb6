* ota connectivity from "zantrim architecture", sections "The amplifier" and its pin table
* Each card gives the device kind in place of the model. MOS nets are d g s b, resistors both
* ends and the body, MIM capacitors the top plate and then the bottom plate.
.subckt ota inp inn outp outn senp senn vcm ibias trim[4] trim[3] trim[2] trim[1] trim[0] cal vdd vss

* bias: NMOS diode on ibias, PMOS diode pb, DAC reference diode pdac
XMB1 ibias ibias vss vss nfet
XMB2 pb ibias vss vss nfet
XMB3 pb pb vdd vdd pfet
XMB4 pdac ibias vss vss nfet
XMDR pdac pdac vdd vdd pfet

* first stage: PMOS pair with its bulk on the common source, NMOS loads
* mirrored from the error amplifier's diode
XM5 tail pb vdd vdd pfet
XM1 n1p inp tail tail pfet
XM2 n1n inn tail tail pfet
XM3 n1p cmc vss vss nfet
XM4 n1n cmc vss vss nfet

* second stage
XM6 outp n1p vss vss nfet
XM6B outn n1n vss vss nfet
XM7 outp pb vdd vdd pfet
XM7B outn pb vdd vdd pfet

* Miller capacitor and nulling resistor from each output back to its
* first-stage node
XCC1 zp outp mim
XCC2 zn outn mim
XRZ1 zp n1p vss rhigh
XRZ2 zn n1n vss rhigh

* common-mode sense on its own pins
XRCM1 senp cms vss rxhigh
XRCM2 senn cms vss rxhigh
XCCM1 cms senp mim
XCCM2 cms senn mim

* error amplifier: split degenerated tails with DAC replicas, sensed
* side on the diode that M3 and M4 mirror
XMET1 et1 pb vdd vdd pfet
XMET2 et2 pb vdd vdd pfet
XRDEG et1 et2 vss rhigh
XMCR1 et1 pdac vdd vdd pfet
XMCR2 et2 pdac vdd vdd pfet
XME1 cmc cms et1 et1 pfet
XME2 cmr vcm et2 et2 pfet
XMD1 cmc cmc vss vss nfet
XMD2 cmr cmr vss vss nfet

* cal transmission gate between the inputs
XMCN inp cal inn vss nfet
XMCP inp calb inn vdd pfet
XMCIP calb cal vdd vdd pfet
XMCIN calb cal vss vss nfet

* trim DAC: unit source k steers 2^k units into n1p with trim[k] high,
* into n1n with it low
XMU0 d0 pdac vdd vdd pfet
XMSP0 d0 trim[0] n1p vss nfet
XMSN0 d0 tb0 n1n vss nfet
XMIP0 tb0 trim[0] vdd vdd pfet
XMIN0 tb0 trim[0] vss vss nfet

XMU1 d1 pdac vdd vdd pfet
XMSP1 d1 trim[1] n1p vss nfet
XMSN1 d1 tb1 n1n vss nfet
XMIP1 tb1 trim[1] vdd vdd pfet
XMIN1 tb1 trim[1] vss vss nfet

XMU2 d2 pdac vdd vdd pfet
XMSP2 d2 trim[2] n1p vss nfet
XMSN2 d2 tb2 n1n vss nfet
XMIP2 tb2 trim[2] vdd vdd pfet
XMIN2 tb2 trim[2] vss vss nfet

XMU3 d3 pdac vdd vdd pfet
XMSP3 d3 trim[3] n1p vss nfet
XMSN3 d3 tb3 n1n vss nfet
XMIP3 tb3 trim[3] vdd vdd pfet
XMIN3 tb3 trim[3] vss vss nfet

XMU4 d4 pdac vdd vdd pfet
XMSP4 d4 trim[4] n1p vss nfet
XMSN4 d4 tb4 n1n vss nfet
XMIP4 tb4 trim[4] vdd vdd pfet
XMIN4 tb4 trim[4] vss vss nfet
.ends
