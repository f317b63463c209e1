* -----------------------------------------------------------------------------
* lifra_switch.sp    make-before-break steering pair for one Rp
* -----------------------------------------------------------------------------

.subckt lifra_switch DVDD DVSS FIRE FROM SUM DUMP DNW

* DNW is the deep n-well under the DUMP-biased p-wells of XSWN, XMWN and XDWN.
* It holds no device in the schematic.

* -----------------------------------------------------------------------------
* Input inverter
* -----------------------------------------------------------------------------
XIP   FIREB FIRE  DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN   FIREB FIRE  DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Interlocks
* -----------------------------------------------------------------------------
* The SUM gate closes only after the main dump gate has opened, and the weak
* dump gate opens only after the SUM gate has closed. When FIRE falls the weak
* gate closes first and the main gate last. Rp is never left floating, and while
* SUM and DUMP are both connected the weak gate limits the current that the
* comparators' reset kick on SUM drives into DUMP.
XSP1  ENS   GMN   SP   DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP2  SP    FIREB DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP3  SP    GDN   DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN1  ENS   FIREB NS   DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN2  NS    GDN   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN3  ENS   GMN   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

XDP1  END   FIRE  DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP2  END   GSN   DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN1  END   FIRE  ND   DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN2  ND    GSN   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

XMP1  MP    FIRE  DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2  MEN   GSN   MP   DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1  MEN   FIRE  DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2  MEN   GSN   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
XSNP  GSN   ESB   DVDD DVDD sky130_fd_pr__pfet_01v8  w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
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

XMIP  EMB   MEN   DVDD DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIN  EMB   MEN   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTP  MEN   DVSS  EMD  DVDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTN  MEN   DVDD  EMD  DVSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP  GMN   EMB   DVDD DVDD sky130_fd_pr__pfet_01v8  w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNN  GMN   EMB   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPP  GMP   EMD   DVDD DVDD sky130_fd_pr__pfet_01v8  w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPN  GMP   EMD   DVSS DVSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* SUM-side gate
* -----------------------------------------------------------------------------
* The PMOS sits in its own n-well tied to FROM and the NMOS in a deep n-well
* p-well tied to DUMP, so no well junction or well leakage lands on SUM.
XSWN  FROM  GSN   SUM  DUMP sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58   $ wider than the PMOS, nets the edge charge at fast_hot
XSWP  FROM  GSP   SUM  FROM sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ Ron under 5 kOhm at slow_cold, least charge

* -----------------------------------------------------------------------------
* DUMP-side gates, main and weak
* -----------------------------------------------------------------------------
XMWN  FROM  GMN   DUMP DUMP sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ near the SUM side's Ron, so FROM holds still
XMWP  FROM  GMP   DUMP DUMP sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XDWN  FROM  GDN   DUMP DUMP sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ about 10 kOhm, only bridges the edges
XDWP  FROM  GDP   DUMP DUMP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
CW13  MEN   DVSS  1f
CW14  EMB   DVSS  1f
CW15  EMD   DVSS  1f
CW16  GMN   DVSS  2f
CW17  GMP   DVSS  2f

.ends lifra_switch
