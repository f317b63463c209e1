* -----------------------------------------------------------------------------
* lifra_integrator.sp    chopped integrator with input and reset paths
* -----------------------------------------------------------------------------

.subckt lifra_integrator AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN TEST
+ FIRE_UP FIRE_DOWN CHOP ZERO IBIAS OUT

* -----------------------------------------------------------------------------
* Input path
* -----------------------------------------------------------------------------
XMUX    DVDD DVSS TEST VIN VCM RIN_A             lifra_input
XRIN    RIN_A RIN_B AVSS                          lifra_resistor
XDUMMY  DVDD DVSS DVDD RIN_B SUM VCM_DUMP AVDD    lifra_switch

* -----------------------------------------------------------------------------
* Reset paths
* -----------------------------------------------------------------------------
* RpN pulls charge out of SUM, so it raises OUT and is counted up.
XCOPYN  DVDD DVSS DVSS VREFN VCM RPN_A            lifra_input
XRPN    RPN_A RPN_B AVSS                          lifra_resistor
XSWN    DVDD DVSS FIRE_UP RPN_B SUM VCM_DUMP AVDD lifra_switch

XCOPYP  DVDD DVSS DVSS VREFP VCM RPP_A            lifra_input
XRPP    RPP_A RPP_B AVSS                          lifra_resistor
XSWP    DVDD DVSS FIRE_DOWN RPP_B SUM VCM_DUMP AVDD lifra_switch

* -----------------------------------------------------------------------------
* Amplifier and Ci
* -----------------------------------------------------------------------------
XAMP    AVDD AVSS VCM SUM OUT CHOP ZERO IBIAS AVDD lifra_amp

* twelve 1.67 pF units in a 3 by 4 array, met3 bottom plate on OUT
* Sides stay under 30 um to keep clear of the kit's 40 um capm limit.
XCI1   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI2   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI3   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI4   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI5   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI6   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI7   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI8   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI9   SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI10  SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI11  SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78
XCI12  SUM OUT  sky130_fd_pr__cap_mim_m3_1  w=28.78 l=28.78

* wire loads
CWSUM   SUM    AVSS  30f
CWOUT   OUT    AVSS  400f
CWRIN   RIN_B  AVSS  10f
CWRPN   RPN_B  AVSS  10f
CWRPP   RPP_B  AVSS  10f

.ends lifra_integrator
