* -----------------------------------------------------------------------------
* lifra_input.sp    TEST mux of T-switches ahead of Rin
* -----------------------------------------------------------------------------

.subckt lifra_input DVDD DVSS TEST VIN VCM OUT

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
XAP   TA    TEST  DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAN   TA    TEST  DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP   TB    TA    DVDD DVDD sky130_fd_pr__pfet_01v8  w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN   TB    TA    DVSS DVSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP   TESTB TB    DVDD DVDD sky130_fd_pr__pfet_01v8  w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ 1 pF of NMOS gates
XCN   TESTB TB    DVSS DVSS sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDP   TESTD TESTB DVDD DVDD sky130_fd_pr__pfet_01v8  w=40 l=0.25 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58        $ 4 pF of PMOS gates in a few ns
XDN   TESTD TESTB DVSS DVSS sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* -----------------------------------------------------------------------------
* VIN branch
* -----------------------------------------------------------------------------
* Two gates in series of 40 Ohm worst each, near 0.9 V at slow_cold.
XV1N  VIN   TESTB MV   DVSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
XV1P  VIN   TESTD MV   DVDD sky130_fd_pr__pfet_01v8_lvt w=720 l=0.35 nf=1 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
XV2N  MV    TESTB OUT  DVSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
XV2P  MV    TESTD OUT  DVDD sky130_fd_pr__pfet_01v8_lvt w=720 l=0.35 nf=1 ad=208.8 as=208.8 pd=1440.58 ps=1440.58

* -----------------------------------------------------------------------------
* VCM branch
* -----------------------------------------------------------------------------
XC1N  VCM   TESTD MC   DVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ Ron near 1 kOhm, only settles OUT in test
XC1P  VCM   TESTB MC   DVDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XC2N  MC    TESTD OUT  DVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2P  MC    TESTB OUT  DVDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* -----------------------------------------------------------------------------
* Middle-node clamps
* -----------------------------------------------------------------------------
* The middle node of the open branch is held at the closed branch's input,
* which is where OUT sits, so the outer gate sees no drain-source voltage and
* the inner gate's leakage returns to VIN or VCM instead of OUT.
XHVN  MV    TESTD VCM  DVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ small, its own leakage splits into OUT
XHVP  MV    TESTB VCM  DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHCN  MC    TESTB VIN  DVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHCP  MC    TESTD VIN  DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
CW1   TA    DVSS  1f
CW2   TB    DVSS  2f
CW3   TESTB DVSS  20f
CW4   TESTD DVSS  40f
CW5   MV    DVSS  10f
CW6   MC    DVSS  3f
CW7   OUT   DVSS  10f

.ends lifra_input
