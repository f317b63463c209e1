* -----------------------------------------------------------------------------
* lifra_switch.sp    make-before-break steering pair for one Rp
* -----------------------------------------------------------------------------

.subckt lifra_switch DVDD DVSS FIRE FROM SUM DUMP

* -----------------------------------------------------------------------------
* Input inverter
* -----------------------------------------------------------------------------
XIP   FIREB FIRE  DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN   FIREB FIRE  DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Make-before-break NAND pair
* -----------------------------------------------------------------------------
* Each NAND takes the other gate's NMOS drive, so a gate opens only after the
* other one is fully closed.
XSP1  ENS   FIREB DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP2  ENS   GDN   DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN1  ENS   FIREB NS   DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN2  NS    GDN   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

XDP1  END   FIRE  DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP2  END   GSN   DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN1  END   FIRE  ND   DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN2  ND    GSN   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Gate drivers
* -----------------------------------------------------------------------------
* The always-on transmission gate matches the first inverter's delay, so the
* NMOS and PMOS gates of each switch move together and their channel charges
* cancel.
XSIP  ESB   ENS   DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSIN  ESB   ENS   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTP  ENS   DVSS  ESD  DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSTN  ENS   DVDD  ESD  DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNP  GSN   ESB   DVDD DVDD sky130_fd_pr__pfet_01v8  w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94    $ 15 fF switch gate in 0.2 ns
XSNN  GSN   ESB   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSPP  GSP   ESD   DVDD DVDD sky130_fd_pr__pfet_01v8  w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSPN  GSP   ESD   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

XDIP  EDB   END   DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDIN  EDB   END   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDTP  END   DVSS  EDD  DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDTN  END   DVDD  EDD  DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDNP  GDN   EDB   DVDD DVDD sky130_fd_pr__pfet_01v8  w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDNN  GDN   EDB   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDPP  GDP   EDD   DVDD DVDD sky130_fd_pr__pfet_01v8  w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDPN  GDP   EDD   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* SUM-side gate
* -----------------------------------------------------------------------------
* The PMOS sits in its own n-well tied to FROM and the NMOS in a deep n-well
* p-well tied to DUMP, so no well junction or well leakage lands on SUM.
XSWN  FROM  GSN   SUM  DUMP sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ area of the PMOS, so channel and overlap charges cancel
XSWP  FROM  GSP   SUM  FROM sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ Ron 1.5 kOhm at slow_cold, least charge

* -----------------------------------------------------------------------------
* DUMP-side gate
* -----------------------------------------------------------------------------
XDWN  FROM  GDN   DUMP DUMP sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ same as the SUM side, so FROM holds still
XDWP  FROM  GDP   DUMP DUMP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  

* wire loads
CW1   FIREB DVSS  1f
CW2   ENS   DVSS  1f
CW3   END   DVSS  1f
CW4   GSP   DVSS  2f
CW9   ESB   DVSS  1f
CW10  ESD   DVSS  1f
CW11  EDB   DVSS  1f
CW12  EDD   DVSS  1f
CW5   GSN   DVSS  2f
CW6   GDP   DVSS  2f
CW7   GDN   DVSS  2f
CW8   FROM  DVSS  3f

.ends lifra_switch
