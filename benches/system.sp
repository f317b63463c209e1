lifra system: packets over 256 clocks, counted 32 clocks after ZERO opens

.param vin=0.25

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
* The clock's 5 ns edges carry a point every nanosecond, and chgtol is below the
* charge of a flip-flop node. Without both, the solver flipped flip-flops
* whose clock and data were still.
VCLK    CLK_S   0  pwl(0 0 0.5u 0 501n {vdd*1/5} 502n {vdd*2/5} 503n {vdd*3/5} 504n {vdd*4/5} 505n {vdd*5/5} 995n {vdd} 996n {vdd*4/5} 997n {vdd*3/5} 998n {vdd*2/5} 999n {vdd*1/5} 1000n {vdd*0/5} r=0 td=3u)
RCLK    CLK_S   CLK       100
VRST    RST_S   0  pwl(0 0 10.2u 0 10.205u {vdd})
RRST    RST_S   RESET_N   100
VTEST   TEST_S  0  0
RTEST   TEST_S  TEST      100
VCHOP   CHOPEN_S 0 {vdd}
RCHOP   CHOPEN_S CHOP_EN  100

* -----------------------------------------------------------------------------
* Converter core, loaded as by the counter
* -----------------------------------------------------------------------------
.include cells/lifra_integrator.sp
.include cells/lifra_core.sp
XCORE   AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN CLK RESET_N TEST CHOP_EN
+       PULSE_UP PULSE_DOWN OVERLOAD_EVENT  lifra_core
CLUP    PULSE_UP        DVSS  5f
CLDOWN  PULSE_DOWN      DVSS  5f
CLOVL   OVERLOAD_EVENT  DVSS  3f

.options klu bypass=1 chgtol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK_S) v(xcore.zero) v(PULSE_UP) v(PULSE_DOWN) v(VIN_S) v(VCM_S) v(REFP_S) v(REFN_S) v(xcore.out)
tran 10n 304u 0 100n
let clk = v(CLK_S)
let zero = v(xcore.zero)
let pulse_up = v(PULSE_UP)
let pulse_down = v(PULSE_DOWN)
let vin = v(VIN_S)
let vcm = v(VCM_S)
let vrefp = v(REFP_S)
let vrefn = v(REFN_S)
let out = v(xcore.out)
wrdata packets.txt clk zero pulse_up pulse_down vin vcm vrefp vrefn out
meas tran out_min min v(xcore.out) from=45u to=304u
meas tran out_max max v(xcore.out) from=45u to=304u
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
.endc
.end
