* -----------------------------------------------------------------------------
* lifra_bias.sp    beta-multiplier bias with start-up and output mirrors
* -----------------------------------------------------------------------------

.subckt lifra_bias AVDD AVSS IBIAS_AMP IBIAS_HIGH IBIAS_LOW

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* Weak inversion with K = 4 gives 0.2 uA per branch as n*Ut*ln(4)/R.
XM1   VN     VN     AVSS   AVSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58     $ 0.1 uA/um, gm/ID 25
XM2A  VP     VN     RS     AVSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2B  VP     VN     RS     AVSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2C  VP     VN     RS     AVSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2D  VP     VN     RS     AVSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XR1   RS     RM     AVSS         sky130_fd_pr__res_high_po  w=0.35 l=125
XR2   RM     AVSS   AVSS         sky130_fd_pr__res_high_po  w=0.35 l=125
XM3A  VN     VP     AVDD   AVDD  sky130_fd_pr__pfet_01v8  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58     $ 0.1 uA a unit, Vsg 1.15 V at slow_cold
XM3B  VN     VP     AVDD   AVDD  sky130_fd_pr__pfet_01v8  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XM4A  VP     VP     AVDD   AVDD  sky130_fd_pr__pfet_01v8  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XM4B  VP     VP     AVDD   AVDD  sky130_fd_pr__pfet_01v8  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* KICK is high only while VN is low. The 80 um pull-up is gated by VN as well,
* so it draws 20 nA at typical and 60 nA at fast_hot once the core runs.
XSU1  KICK   VN     SU1    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
XSU2  SU1    VN     SU2    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
XSU3  SU2    VN     SU3    AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
XSU4  SU3    VN     AVDD   AVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
XSD   KICK   VN     AVSS   AVSS  sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XSI   VP     KICK   AVSS   AVSS  sky130_fd_pr__nfet_01v8  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42     $ a few uA of kick at most

* -----------------------------------------------------------------------------
* Output mirrors
* -----------------------------------------------------------------------------
XA1   IBIAS_AMP   VP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XA2   IBIAS_AMP   VP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XA3   IBIAS_AMP   VP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XA4   IBIAS_AMP   VP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XA5   IBIAS_AMP   VP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XH1   IBIAS_HIGH  VP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XL1   IBIAS_LOW   VP  AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

* wire loads
CW1   VN     AVSS  5f
CW2   VP     AVSS  10f
CW3   RS     AVSS  2f
CW4   KICK   AVSS  1f

.ends lifra_bias
