lifra top: the whole macro with its logic as kit transistors

.param vin=0.1

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
VAVDD   AVDD    0  pwl(0 0 2u {vdd})
VDVDD   DVDD    0  pwl(0 0 2u {vdd})
VAVSS   AVSS    0  0
VDVSS   DVSS    0  0

* -----------------------------------------------------------------------------
* Input and references through 100 ohm
* -----------------------------------------------------------------------------
VVIN    VIN_S   0  {vcm+vin}
RVIN    VIN_S   VIN       100
VVCM    VCM_S   0  {vcm}
RVCM    VCM_S   VCM       100
VDUMP   DUMP_S  0  {vcm}
RDUMP   DUMP_S  VCM_DUMP  100
VREFP   REFP_S  0  {vcm+vref}
RREFP   REFP_S  VREFP     100
VREFN   REFN_S  0  {vcm-vref}
RREFN   REFN_S  VREFN     100

* -----------------------------------------------------------------------------
* Clock and logic inputs, 5 ns edges through 100 ohm
* -----------------------------------------------------------------------------
* ZERO opens on the third falling edge after RESET_N rises (13 us). The first
* SAMPLE is captured 32 clocks later, once OUT has left VCM for its
* threshold, and the second one 256 clocks after that.
* The clock's 5 ns edges carry a point every nanosecond, and chgtol is below the
* charge of a flip-flop node. Without both, the solver flipped flip-flops
* whose clock and data were still.
VCLK    CLK_S   0  pwl(0 0 0.5u 0 501n {vdd*1/5} 502n {vdd*2/5} 503n {vdd*3/5} 504n {vdd*4/5} 505n {vdd*5/5} 995n {vdd} 996n {vdd*4/5} 997n {vdd*3/5} 998n {vdd*2/5} 999n {vdd*1/5} 1000n {vdd*0/5} r=0 td=3u)
RCLK    CLK_S    CLK       100
VRST    RST_S    0  pwl(0 0 10.2u 0 10.205u {vdd})
RRST    RST_S    RESET_N   100
VSAMPLE SAMPLE_S 0  pwl(0 0 42.4u 0 42.405u {vdd} 44.4u {vdd} 44.405u 0
+                       298.4u 0 298.405u {vdd} 300.4u {vdd} 300.405u 0)
RSAMPLE SAMPLE_S SAMPLE    100
VTEST   TEST_S   0  0
RTEST   TEST_S   TEST      100
VCHOP   CHOPEN_S 0  {vdd}
RCHOP   CHOPEN_S CHOP_EN   100

* -----------------------------------------------------------------------------
* Macro, outputs loaded with 10 fF
* -----------------------------------------------------------------------------
.include cells/lifra_integrator.sp
.include cells/lifra_core.sp
.include cells/lifra.sp
XLIFRA  AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN CLK RESET_N TEST CHOP_EN
+       SAMPLE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 OVERFLOW OVERLOAD PULSE_UP PULSE_DOWN
+       lifra
CL0     C0   DVSS  10f
CL1     C1   DVSS  10f
CL2     C2   DVSS  10f
CL3     C3   DVSS  10f
CL4     C4   DVSS  10f
CL5     C5   DVSS  10f
CL6     C6   DVSS  10f
CL7     C7   DVSS  10f
CL8     C8   DVSS  10f
CL9     C9   DVSS  10f
CL10    C10  DVSS  10f
CL11    C11  DVSS  10f
CLOVF   OVERFLOW    DVSS  10f
CLOVL   OVERLOAD    DVSS  10f
CLUP    PULSE_UP    DVSS  10f
CLDOWN  PULSE_DOWN  DVSS  10f

.options klu bypass=1 chgtol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK_S) v(xlifra.xcore.zero) v(PULSE_UP) v(PULSE_DOWN) v(VIN_S) v(VCM_S) v(REFP_S) v(REFN_S)
save v(C0) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(C8) v(C9) v(C10) v(C11) v(OVERLOAD) v(OVERFLOW)
save i(VAVDD) i(VDVDD)
tran 10n 304u 0 100n

* supply current over the counting window
meas tran iavdd avg i(VAVDD) from=45.5u to=301.5u
meas tran idvdd avg i(VDVDD) from=45.5u to=301.5u
let idd = -(iavdd + idvdd) * 1e6
echo "idd_ua = $&idd"
meas tran overload_v find v(OVERLOAD) at=303u
echo "overload_v = $&overload_v"

let clk = v(CLK_S)
let zero = v(xlifra.xcore.zero)
let pulse_up = v(PULSE_UP)
let pulse_down = v(PULSE_DOWN)
let vin = v(VIN_S)
let vcm = v(VCM_S)
let vrefp = v(REFP_S)
let vrefn = v(REFN_S)
let count_0 = v(C0)
let count_1 = v(C1)
let count_2 = v(C2)
let count_3 = v(C3)
let count_4 = v(C4)
let count_5 = v(C5)
let count_6 = v(C6)
let count_7 = v(C7)
let count_8 = v(C8)
let count_9 = v(C9)
let count_10 = v(C10)
let count_11 = v(C11)
wrdata packets.txt clk zero pulse_up pulse_down vin vcm vrefp vrefn count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11
.endc
.end
