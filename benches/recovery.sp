lifra recovery: first window after a reset with OUT forced to a rail

* -----------------------------------------------------------------------------
* recovery.sp    first window after reset from a railed OUT
* -----------------------------------------------------------------------------

.param vin=0.45
.param force=0.1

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
* Each 5 ns clock edge carries a point every 0.4 ns from 2.2 to 4.2 ns, where the
* clock buffers and registers switch, and chgtol is below the charge of a
* flip-flop node. With coarser steps there the solver let registers race
* through on one edge or flip while their clock was still. The rising edge
* also carries a point every 10 ns from 5 to 145 ns after it, while the
* comparators decide: each point restarts the solver with a short
* backward-Euler step, where long trapezoidal steps rang on the registers'
* small nodes and tipped held latches into their other state. xmu=0.1 damps
* what ringing is left.
VCLK    CLK_S   0  pwl(0 0 500n 0 502.2n {vdd*0.44} 502.6n {vdd*0.52}
+                  503.0n {vdd*0.60} 503.4n {vdd*0.68} 503.8n {vdd*0.76} 504.2n {vdd*0.84}
+                  505n {vdd} 510n {vdd} 520n {vdd} 530n {vdd} 540n {vdd} 550n {vdd}
+                  560n {vdd} 570n {vdd} 580n {vdd} 590n {vdd} 600n {vdd} 610n {vdd}
+                  620n {vdd} 630n {vdd} 640n {vdd} 650n {vdd} 995n {vdd} 997.2n {vdd*0.56} 997.6n {vdd*0.48}
+                  998.0n {vdd*0.40} 998.4n {vdd*0.32} 998.8n {vdd*0.24} 999.2n {vdd*0.16}
+                  1000n 0 r=0 td=3u)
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

* -----------------------------------------------------------------------------
* OUT held at a rail through 10 ohm while RESET_N is low
* -----------------------------------------------------------------------------
VFORCE  FORCE_S  0  {force}
SFORCE  FORCE_S  xcore.out  0  RESET_N  HOLD
.model  HOLD  sw  vt=-0.9 vh=0.05 ron=10 roff=1e12

.options klu bypass=1 chgtol=1e-15 xmu=0.1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK_S) v(PULSE_UP) v(PULSE_DOWN) v(VIN_S) v(VCM_S) v(REFP_S) v(REFN_S) v(xcore.out)
* logic registers, for the flip count
save v(RESET_N) v(xcore.zero) v(xcore.xseq.slot) v(xcore.xseq.armed) v(xcore.fire_up) v(xcore.fire_down) v(xcore.chop) v(xcore.xseq.burst_0) v(xcore.xseq.burst_1) v(xcore.xseq.burst_2) v(xcore.xseq.burst_3) v(xcore.xseq.burst_4) v(xcore.xseq.burst_5) v(xcore.xseq.burst_6)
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
let reset_n = v(RESET_N)
let reg_slot = v(xcore.xseq.slot)
let reg_armed = v(xcore.xseq.armed)
let reg_zero = v(xcore.zero)
let reg_fire_up = v(xcore.fire_up)
let reg_fire_down = v(xcore.fire_down)
let reg_pulse_up = v(PULSE_UP)
let reg_pulse_down = v(PULSE_DOWN)
let reg_chop = v(xcore.chop)
let reg_burst_0 = v(xcore.xseq.burst_0)
let reg_burst_1 = v(xcore.xseq.burst_1)
let reg_burst_2 = v(xcore.xseq.burst_2)
let reg_burst_3 = v(xcore.xseq.burst_3)
let reg_burst_4 = v(xcore.xseq.burst_4)
let reg_burst_5 = v(xcore.xseq.burst_5)
let reg_burst_6 = v(xcore.xseq.burst_6)
wrdata packets.txt clk zero pulse_up pulse_down vin vcm vrefp vrefn out reset_n reg_slot reg_armed reg_zero reg_fire_up reg_fire_down reg_pulse_up reg_pulse_down reg_chop reg_burst_0 reg_burst_1 reg_burst_2 reg_burst_3 reg_burst_4 reg_burst_5 reg_burst_6
meas tran out_min min v(xcore.out) from=45u to=304u
meas tran out_max max v(xcore.out) from=45u to=304u
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
.endc
.end
