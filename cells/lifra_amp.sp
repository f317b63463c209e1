* -----------------------------------------------------------------------------
* lifra_amp.sp    chopped integrator amplifier
* -----------------------------------------------------------------------------

.subckt lifra_amp AVDD AVSS INP INN OUT CHOP ZERO IBIAS DNW

* -----------------------------------------------------------------------------
* Chopper delay
* -----------------------------------------------------------------------------
* The comparators kick OUT, and SUM with it, on the falling clock edge that
* moves CHOP. An input gate that leaves SUM during the kick carries its charge
* to VCM, so the phases change only after SUM has settled (50 ns at fast_hot,
* 220 ns at slow_cold). Each CHOP edge is timed by the falling output of its
* own ramp cell, DP for the falling edge and DN for the rising one. The two
* cells are identical, so both edges are delayed alike and the duty stays 50 %.
XKN1  CHN   CHOP  AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XKP1  CHN   CHOP  AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XKN2  CHP   CHN   AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42    $ both cells driven by like inverters
XKP2  CHP   CHN   AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26

XGS1  RPS   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.25 uA unit charges the ramp
XGP1  RP    CHP   RPS  AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XGN1  RP    CHP   AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XCG1  RP    AVSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5    $ 55 fF, 107 ns to the NMOS threshold at typical
XHS1  DPS   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=1      l=4    nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58    $ weak pull-up, so the slow ramp draws no crowbar current
XHP1  DP    RP    DPS  AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XHN1  DP    RP    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42

XGS2  RNS   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=4      l=4    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XGP2  RN    CHN   RNS  AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XGN2  RN    CHN   AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XCG2  RN    AVSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XHS2  DNS   VBP   AVDD AVDD sky130_fd_pr__pfet_01v8      w=1      l=4    nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XHP2  DN    RN    DNS  AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XHN2  DN    RN    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42

* phase latch, DN low sets PH (phase B) and DP low clears it
XLP1  PH    DN    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XLP2  PH    PL    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XLN1  PH    DN    LH   AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XLN2  LH    PL    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XLP3  PL    DP    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XLP4  PL    PH    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XLN3  PL    DP    LL   AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XLN4  LL    PH    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Chopper phase drivers
* -----------------------------------------------------------------------------
* Both choppers break before they make. NA waits for DB, the other phase's
* gate drive through one long inverter, and NB waits for DA. PA and PB drive
* the NMOS switches, PAN and PBN the PMOS switches of the same phase.
XNA1  NA    PH    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XNA2  NA    DB    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XPA1  NAS   PH    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XPA2  NA    DB    NAS  AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XNB1  NB    PL    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XNB2  NB    DA    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XPB1  NBS   PL    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XPB2  NB    DA    NBS  AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26

XIA1  PAN   NA    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XJA1  PAN   NA    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XIA2  PA    PAN   AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XJA2  PA    PAN   AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XIA3  DA    PAN   AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=1    nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42    $ dead time
XJA3  DA    PAN   AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=1    nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XIB1  PBN   NB    AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XJB1  PBN   NB    AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XIB2  PB    PBN   AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XJB2  PB    PBN   AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.84   l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26   ps=2.26
XIB3  DB    PBN   AVSS AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=1    nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42    $ dead time
XJB3  DB    PBN   AVDD AVDD sky130_fd_pr__pfet_01v8      w=0.42   l=1    nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Input chopper
* -----------------------------------------------------------------------------
* Phase A (CHOP low) takes INN to G1, the inverting side. Each switch is an
* NMOS and a PMOS of one length and nearly one width, so that their channel
* and overlap charges cancel at 0.9 V. Both sit in wells tied to INP, so that
* their junctions leak into VCM and not into SUM. The NMOS need isolated
* p-wells, whose deep n-well is supplied from DNW.
XIN1  INN   PA    G1   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42    $ 1.47 fC of gate charge at fast_hot, as the PMOS
XIP1  INN   PAN   G1   INP  sky130_fd_pr__pfet_01v8_lvt  w=0.46   l=0.35 nf=1 ad=0.133 as=0.133 pd=1.5    ps=1.5
XIN2  INP   PA    G2   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XIP2  INP   PAN   G2   INP  sky130_fd_pr__pfet_01v8_lvt  w=0.46   l=0.35 nf=1 ad=0.133 as=0.133 pd=1.5    ps=1.5
XIN3  INN   PB    G2   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XIP3  INN   PBN   G2   INP  sky130_fd_pr__pfet_01v8_lvt  w=0.46   l=0.35 nf=1 ad=0.133 as=0.133 pd=1.5    ps=1.5
XIN4  INP   PB    G1   INP  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XIP4  INP   PBN   G1   INP  sky130_fd_pr__pfet_01v8_lvt  w=0.46   l=0.35 nf=1 ad=0.133 as=0.133 pd=1.5    ps=1.5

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
XST1  FT1   PAN   ST1  AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XST2  FT2   PAN   ST2  AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XST3  FT1   PBN   ST2  AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XST4  FT2   PBN   ST1  AVDD sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XSB1  FB1   PA    SB1  AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XSB2  FB2   PA    SB2  AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XSB3  FB1   PB    SB2  AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42
XSB4  FB2   PB    SB1  AVSS sky130_fd_pr__nfet_01v8      w=0.42   l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42   ps=1.42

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
* XRN2 and XRN3 sit in isolated p-wells on INP, over the deep n-well on DNW.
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

.ends lifra_amp
