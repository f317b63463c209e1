* -----------------------------------------------------------------------------
* lifra_amp.sp    chopped integrator amplifier
* -----------------------------------------------------------------------------

.subckt lifra_amp AVDD AVSS INP INN OUT CHOP ZERO IBIAS

* -----------------------------------------------------------------------------
* Chopper phase drivers
* -----------------------------------------------------------------------------
XKN1  CHB   CHOP  AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XKP1  CHB   CHOP  AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XKN2  CHD   CHB   AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XKP2  CHD   CHB   AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26

* -----------------------------------------------------------------------------
* Input chopper
* -----------------------------------------------------------------------------
* Phase 0 (CHOP low) takes INN to G1, the inverting side. The 0.9 V switches sit
* in wells tied to INP, so that their junctions leak into VCM and not into SUM.
XIN1  INN   CHB   G1   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XIP1  INN   CHD   G1   INP  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XIN2  INP   CHB   G2   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XIP2  INP   CHD   G2   INP  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XIN3  INN   CHD   G2   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XIP3  INN   CHB   G2   INP  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XIN4  INP   CHD   G1   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XIP4  INP   CHB   G1   INP  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* -----------------------------------------------------------------------------
* Input pairs
* -----------------------------------------------------------------------------
XM1N  FT1   G1    TN   AVSS sky130_fd_pr__nfet_01v8      w=8      l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58    $ gm/ID 23 at 0.6 uA
XM2N  FT2   G2    TN   AVSS sky130_fd_pr__nfet_01v8      w=8      l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
XM1P  FB1   G1    TP   TP   sky130_fd_pr__pfet_01v8_lvt  w=10     l=1    nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58    $ gm/ID 17 at 0.25 uA; its tail keeps 0.13 V at slow_cold
XM2P  FB2   G2    TP   TP   sky130_fd_pr__pfet_01v8_lvt  w=10     l=1    nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58
XTN1  TN    IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 5 units, 1.25 uA
XTN2  TN    IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XTN3  TN    IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XTN4  TN    IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XTN5  TN    IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XTP1  TP    VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 2 units, 0.5 uA
XTP2  TP    VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

* -----------------------------------------------------------------------------
* Folding sources and sinks
* -----------------------------------------------------------------------------
* Every ratioed mirror is built from identical units, because the kit's width bins
* make the current per micron change with W below about 8 um.
XT11  FT1   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 4 units, 1 uA; standard VT for output resistance
XT12  FT1   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XT13  FT1   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XT14  FT1   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XT21  FT2   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XT22  FT2   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XT23  FT2   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XT24  FT2   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMB1  FB1   B1    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.6    l=2    nf=1 ad=0.174 as=0.174 pd=1.78   ps=1.78    $ small for a mirror pole near 90 MHz; its offset is chopped
XMB2  FB2   B1    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.6    l=2    nf=1 ad=0.174 as=0.174 pd=1.78   ps=1.78

* -----------------------------------------------------------------------------
* Folding-node chopper
* -----------------------------------------------------------------------------
XST1  FT1   CHD   ST1  AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XST2  FT2   CHD   ST2  AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XST3  FT1   CHB   ST2  AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XST4  FT2   CHB   ST1  AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XSB1  FB1   CHB   SB1  AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XSB2  FB2   CHB   SB2  AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XSB3  FB1   CHD   SB2  AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XSB4  FB2   CHD   SB1  AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Cascodes, floating source and class-AB control
* -----------------------------------------------------------------------------
XC1T  A1    VBPC  ST1  AVDD sky130_fd_pr__pfet_01v8_lvt  w=8      l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58    $ 0.42 uA, gm 7 uS
XC2T  GP    VBPC  ST2  AVDD sky130_fd_pr__pfet_01v8_lvt  w=8      l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
XC1B  B1    VBNC  SB1  AVSS sky130_fd_pr__nfet_01v8      w=2      l=1.5  nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 0.42 uA, gm 8.8 uS
XC2B  GN    VBNC  SB2  AVSS sky130_fd_pr__nfet_01v8      w=2      l=1.5  nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XFP   B1    VABP  A1   AVDD sky130_fd_pr__pfet_01v8_lvt  w=3      l=0.5  nf=1 ad=0.87  as=0.87  pd=6.58   ps=6.58    $ carries the side-1 current with A1 near GP
XABP  GN    VABP  GP   AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XABN  GP    VABN  GN   AVSS sky130_fd_pr__nfet_01v8      w=1      l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------
XMOP  OUT   GP    AVDD AVDD sky130_fd_pr__pfet_01v8_lvt  w=5      l=1.3  nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58    $ L keeps |VGS| near 0.47 V at fast_hot for the folding headroom
XMON  OUT   GN    AVSS AVSS sky130_fd_pr__nfet_01v8_lvt  w=10     l=0.5  nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58    $ 3.6 uA quiescent, gm/ID 22
XCC1  GP    ZP    sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4    $ 114 fF
XCC2  GN    ZN    sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
XRZ1  ZP    OUT   AVSS sky130_fd_pr__res_high_po_0p35 l=89    $ 90 kOhm moves the Miller zero into the left half-plane
XRZ2  ZN    OUT   AVSS sky130_fd_pr__res_high_po_0p35 l=89

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* IBIAS feeds two unit diodes; each leg below takes one unit, 0.25 uA.
XB01  IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XB02  IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XLA1  VBP   IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XRA1  VBP   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XLB1  VABP  IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XPD1  XP    XP    AVDD AVDD sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=1.3  nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42    $ translinear replicas of XMOP and XABP
XPD2  VABP  VABP  XP   AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XLC1  VABN  VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XND2  VABN  VABN  XN   AVSS sky130_fd_pr__nfet_01v8      w=1      l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XND1  XN    XN    AVSS AVSS sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58    $ translinear replicas of XMON and XABN
XLD1  VBPC  IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8      w=4      l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XPC   VBPC  VBPC  XPS  AVDD sky130_fd_pr__pfet_01v8_lvt  w=5      l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58    $ cascode replica
XRPC  AVDD  XPS   AVSS sky130_fd_pr__res_high_po_0p35 l=1003    $ 1 MOhm: about 0.25 V across the folding sources
XLE1  VBNC  VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XNC   VBNC  VBNC  XNS  AVSS sky130_fd_pr__nfet_01v8      w=1.25   l=1.5  nf=1 ad=0.362 as=0.362 pd=3.08   ps=3.08    $ cascode replica
XRNC  XNS   AVSS  AVSS sky130_fd_pr__res_high_po_0p35 l=1003

* -----------------------------------------------------------------------------
* Reset T-switch
* -----------------------------------------------------------------------------
* ZM is held at INP while ZERO is low, so that the open switch leaks into VCM.
XZN1  ZB    ZERO  AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XZP1  ZB    ZERO  AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XZN2  ZD    ZB    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XZP2  ZD    ZB    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XRN1  OUT   ZD    ZM   AVSS sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XRP1  OUT   ZB    ZM   AVDD sky130_fd_pr__pfet_01v8_lvt  w=2      l=0.35 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XRN2  INN   ZD    ZM   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XRP2  INN   ZB    ZM   INP  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XRN3  INP   ZB    ZM   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XRP3  INP   ZD    ZM   INP  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* wire loads
CW1   G1    AVSS 3f
CW2   G2    AVSS 3f
CW3   FT1   AVSS 2f
CW4   FT2   AVSS 2f
CW5   ST1   AVSS 2f
CW6   ST2   AVSS 2f
CW7   FB1   AVSS 2f
CW8   FB2   AVSS 2f
CW9   SB1   AVSS 2f
CW10  SB2   AVSS 2f
CW11  GP    AVSS 3f
CW12  GN    AVSS 3f
CW13  OUT   AVSS 5f

.ends lifra_amp
