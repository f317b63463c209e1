* -----------------------------------------------------------------------------
* lifra_ladder.sp    comparator threshold ladder with decoupled taps
* -----------------------------------------------------------------------------

.subckt lifra_ladder VREFP VREFN VTH_HIGH VTH_LOW SUB

* -----------------------------------------------------------------------------
* String
* -----------------------------------------------------------------------------
* Ten equal units in 3:2:2:3, 1.26 MOhm at typical and 1.1 MOhm at fast_hot,
* so the reference never supplies more than 1 uA. Units stay separate for matching.
XR1   VREFP     N1        SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR2   N1        N2        SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR3   N2        VTH_HIGH  SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR4   VTH_HIGH  N4        SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR5   N4        N5        SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR6   N5        N6        SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR7   N6        VTH_LOW   SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR8   VTH_LOW   N8        SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR9   N8        N9        SUB  sky130_fd_pr__res_high_po  w=0.35 l=125
XR10  N9        VREFN     SUB  sky130_fd_pr__res_high_po  w=0.35 l=125

* -----------------------------------------------------------------------------
* Tap decoupling
* -----------------------------------------------------------------------------
XCH1  VTH_HIGH  SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85    $ 10 pF a tap in 30 um units, so kickback moves the tap by less than 2 mV
XCH2  VTH_HIGH  SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCH3  VTH_HIGH  SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCH4  VTH_HIGH  SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCH5  VTH_HIGH  SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCH6  VTH_HIGH  SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCL1  VTH_LOW   SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCL2  VTH_LOW   SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCL3  VTH_LOW   SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCL4  VTH_LOW   SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCL5  VTH_LOW   SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85
XCL6  VTH_LOW   SUB  sky130_fd_pr__cap_mim_m3_1  w=28.85 l=28.85

* wire loads
CW1   N1     SUB  2f
CW2   N2     SUB  2f
CW4   N4     SUB  2f
CW5   N5     SUB  2f
CW6   N6     SUB  2f
CW8   N8     SUB  2f
CW9   N9     SUB  2f

.ends lifra_ladder
