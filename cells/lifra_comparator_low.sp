* -----------------------------------------------------------------------------
* lifra_comparator_low.sp    PMOS-input StrongARM comparator with SR latch
* -----------------------------------------------------------------------------

.subckt lifra_comparator_low AVDD AVSS INP INN CLK IBIAS OUT

* -----------------------------------------------------------------------------
* Tail bias
* -----------------------------------------------------------------------------
XMB   IBIAS   IBIAS   AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58     $ 0.1 uA, 0.1 uA/um like every consumer diode
XMN   BIASP   IBIAS   AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42     $ 20 nA, a fifth of IBIAS to save budget
XMP   BIASP   BIASP   AVDD    AVDD    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMS   TAIL    CLKB    AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58     $ standard threshold, a low-threshold switch leaks 0.1 uA at fast_hot
XMT   COMMON  BIASP   TAIL    AVDD    sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58    $ 1 uA while evaluating, weak inversion for 0.15 V headroom

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The pair sits in its own n-well tied to COMMON, so no body effect eats the
* headroom at a 0.7 V input.
XM1   DRAINP  INP     COMMON  COMMON  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 4 um2 for a few mV offset, Vsg 0.65 V at slow_cold
XM2   DRAINN  INN     COMMON  COMMON  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
XM3   LATCHN  LATCHP  DRAINP  AVDD    sky130_fd_pr__pfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58     $ low threshold, the drains rise only to about 1.3 V
XM4   LATCHP  LATCHN  DRAINN  AVDD    sky130_fd_pr__pfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XM5   LATCHN  LATCHP  AVSS    AVSS    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42     $ low threshold, so both outputs rise only 0.5 V before regenerating
XM6   LATCHP  LATCHN  AVSS    AVSS    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Discharge while CLK is low
* -----------------------------------------------------------------------------
XR1   LATCHN  CLKB    AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XR2   LATCHP  CLKB    AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XR3   DRAINP  CLKB    AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XR4   DRAINN  CLKB    AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XC1   CLKB    CLK     AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42     $ long devices limit the crowbar current on 5 ns clock edges
XC2   CLKB    CLK     AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Inverters, NAND SR latch and output buffer
* -----------------------------------------------------------------------------
* LATCHP rises when INP is above INN and, inverted, sets the latch.
XI1   SETB    LATCHP  AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42     $ long devices limit the crowbar current while LATCHP rises slowly
XI2   SETB    LATCHP  AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42
XI3   RESETB  LATCHN  AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
XI4   RESETB  LATCHN  AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42
XS1   HOLD    SETB    AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS2   HOLD    HOLDB   AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS3   HOLD    SETB    NSET    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS4   NSET    HOLDB   AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS5   HOLDB   RESETB  AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS6   HOLDB   HOLD    AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS7   HOLDB   RESETB  NRESET  AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS8   NRESET  HOLD    AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XB1   OUT     HOLDB   AVDD    AVDD    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XB2   OUT     HOLDB   AVSS    AVSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* wire loads
CW1   COMMON  AVSS  2f
CW2   TAIL    AVSS  1f
CW3   DRAINP  AVSS  1f
CW4   DRAINN  AVSS  1f
CW5   LATCHP  AVSS  2f
CW6   LATCHN  AVSS  2f
CW7   HOLD    AVSS  1f
CW8   HOLDB   AVSS  1f
CW9   IBIAS   AVSS  2f
CW10  BIASP   AVSS  2f
CW11  CLKB    AVSS  1f

.ends lifra_comparator_low
