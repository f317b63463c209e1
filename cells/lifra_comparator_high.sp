* -----------------------------------------------------------------------------
* lifra_comparator_high.sp    NMOS-input StrongARM comparator with SR latch
* -----------------------------------------------------------------------------

.subckt lifra_comparator_high AVDD AVSS INP INN CLK IBIAS OUT

* -----------------------------------------------------------------------------
* Tail bias
* -----------------------------------------------------------------------------
XMB   IBIAS   IBIAS   AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58     $ 0.1 uA, 0.1 uA/um like every consumer diode
* The limiting device sits next to COMMON and the switch below it, so the
* clock edge cannot dump a discharged tail node onto the pair.
XMT   COMMON  IBIAS   TAIL    AVSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 0.7 uA while evaluating, short L keeps the gate small
XMC   AVSS    IBIAS   AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ holds IBIAS against the kick from TAIL on each clock edge
XMS   TAIL    CLK     AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
XM1   DRAINP  INP     COMMON  AVSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58     $ 4 um2 for about 2 mV offset, gm/ID 22 at 0.5 uA
XM2   DRAINN  INN     COMMON  AVSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
XM3   LATCHN  LATCHP  DRAINP  AVSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM4   LATCHP  LATCHN  DRAINN  AVSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* XM5 and XM6 are low-threshold so that both outputs dip only about 0.6 V
* before regenerating. At L = 0.35 they leak 0.1 uA at fast_hot, so L is 1.
XM5   LATCHN  LATCHP  AVDD    AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1  l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM6   LATCHP  LATCHN  AVDD    AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1  l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Precharge while CLK is low
* -----------------------------------------------------------------------------
XR1   LATCHN  CLK     AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XR2   LATCHP  CLK     AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XR3   DRAINP  CLK     AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XR4   DRAINN  CLK     AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Buffers, NAND SR latch and output buffer
* -----------------------------------------------------------------------------
* LATCHN falls when INP is above INN and, through two inverters, sets the
* latch. The first inverters load both outputs equally in every state, so the
* latch does not remember its previous decision.
XI1   SET     LATCHN  AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42     $ long devices limit the crowbar current while LATCHN falls slowly
XI2   SET     LATCHN  AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
XI3   RESET   LATCHP  AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
XI4   RESET   LATCHP  AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
XI5   SETB    SET     AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XI6   SETB    SET     AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XI7   RESETB  RESET   AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XI8   RESETB  RESET   AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS1   HOLD    SETB    AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS2   HOLD    HOLDB   AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS3   HOLD    SETB    NSET    AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS4   NSET    HOLDB   AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS5   HOLDB   RESETB  AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS6   HOLDB   HOLD    AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS7   HOLDB   RESETB  NRESET  AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XS8   NRESET  HOLD    AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XB1   OUT     HOLDB   AVDD    AVDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XB2   OUT     HOLDB   AVSS    AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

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
CW10  SET     AVSS  1f
CW11  RESET   AVSS  1f

.ends lifra_comparator_high
