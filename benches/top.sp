lifra top: the whole macro with its logic as kit transistors

* -----------------------------------------------------------------------------
* top.sp    whole macro with its logic as kit transistors
* -----------------------------------------------------------------------------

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

.options klu bypass=1 chgtol=1e-15 xmu=0.1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK_S) v(xlifra.xcore.zero) v(PULSE_UP) v(PULSE_DOWN) v(VIN_S) v(VCM_S) v(REFP_S) v(REFN_S)
save v(C0) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(C8) v(C9) v(C10) v(C11) v(OVERLOAD) v(OVERFLOW)
save i(VAVDD) i(VDVDD)
* logic registers, for the flip count
save v(RESET_N) v(xlifra.xcore.zero) v(xlifra.xcore.xseq.slot) v(xlifra.xcore.xseq.armed) v(xlifra.xcore.fire_up) v(xlifra.xcore.fire_down) v(xlifra.xcore.chop) v(xlifra.xcore.xseq.burst_0) v(xlifra.xcore.xseq.burst_1) v(xlifra.xcore.xseq.burst_2) v(xlifra.xcore.xseq.burst_3) v(xlifra.xcore.xseq.burst_4) v(xlifra.xcore.xseq.burst_5) v(xlifra.xcore.xseq.burst_6) v(xlifra.xcount.sample_sync_0) v(xlifra.xcount.sample_sync_1) v(xlifra.xcount.sample_sync_2) v(xlifra.xcount.overflow_seen) v(xlifra.xcount.overload_seen) v(xlifra.xcount.count_0) v(xlifra.xcount.count_1) v(xlifra.xcount.count_2) v(xlifra.xcount.count_3) v(xlifra.xcount.count_4) v(xlifra.xcount.count_5) v(xlifra.xcount.count_6) v(xlifra.xcount.count_7) v(xlifra.xcount.count_8) v(xlifra.xcount.count_9) v(xlifra.xcount.count_10) v(xlifra.xcount.count_11)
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
let reset_n = v(RESET_N)
let reg_zero = v(xlifra.xcore.zero)
let reg_slot = v(xlifra.xcore.xseq.slot)
let reg_armed = v(xlifra.xcore.xseq.armed)
let reg_fire_up = v(xlifra.xcore.fire_up)
let reg_fire_down = v(xlifra.xcore.fire_down)
let reg_pulse_up = v(PULSE_UP)
let reg_pulse_down = v(PULSE_DOWN)
let reg_chop = v(xlifra.xcore.chop)
let reg_burst_0 = v(xlifra.xcore.xseq.burst_0)
let reg_burst_1 = v(xlifra.xcore.xseq.burst_1)
let reg_burst_2 = v(xlifra.xcore.xseq.burst_2)
let reg_burst_3 = v(xlifra.xcore.xseq.burst_3)
let reg_burst_4 = v(xlifra.xcore.xseq.burst_4)
let reg_burst_5 = v(xlifra.xcore.xseq.burst_5)
let reg_burst_6 = v(xlifra.xcore.xseq.burst_6)
let reg_sample_sync_0 = v(xlifra.xcount.sample_sync_0)
let reg_sample_sync_1 = v(xlifra.xcount.sample_sync_1)
let reg_sample_sync_2 = v(xlifra.xcount.sample_sync_2)
let reg_overflow_seen = v(xlifra.xcount.overflow_seen)
let reg_overload_seen = v(xlifra.xcount.overload_seen)
let reg_overflow = v(OVERFLOW)
let reg_overload = v(OVERLOAD)
let reg_count_0 = v(xlifra.xcount.count_0)
let reg_count_1 = v(xlifra.xcount.count_1)
let reg_count_2 = v(xlifra.xcount.count_2)
let reg_count_3 = v(xlifra.xcount.count_3)
let reg_count_4 = v(xlifra.xcount.count_4)
let reg_count_5 = v(xlifra.xcount.count_5)
let reg_count_6 = v(xlifra.xcount.count_6)
let reg_count_7 = v(xlifra.xcount.count_7)
let reg_count_8 = v(xlifra.xcount.count_8)
let reg_count_9 = v(xlifra.xcount.count_9)
let reg_count_10 = v(xlifra.xcount.count_10)
let reg_count_11 = v(xlifra.xcount.count_11)
let reg_count_out_0 = v(C0)
let reg_count_out_1 = v(C1)
let reg_count_out_2 = v(C2)
let reg_count_out_3 = v(C3)
let reg_count_out_4 = v(C4)
let reg_count_out_5 = v(C5)
let reg_count_out_6 = v(C6)
let reg_count_out_7 = v(C7)
let reg_count_out_8 = v(C8)
let reg_count_out_9 = v(C9)
let reg_count_out_10 = v(C10)
let reg_count_out_11 = v(C11)
wrdata packets.txt clk zero pulse_up pulse_down vin vcm vrefp vrefn count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11 reset_n reg_zero reg_slot reg_armed reg_fire_up reg_fire_down reg_pulse_up reg_pulse_down reg_chop reg_burst_0 reg_burst_1 reg_burst_2 reg_burst_3 reg_burst_4 reg_burst_5 reg_burst_6 reg_sample_sync_0 reg_sample_sync_1 reg_sample_sync_2 reg_overflow_seen reg_overload_seen reg_overflow reg_overload reg_count_0 reg_count_1 reg_count_2 reg_count_3 reg_count_4 reg_count_5 reg_count_6 reg_count_7 reg_count_8 reg_count_9 reg_count_10 reg_count_11 reg_count_out_0 reg_count_out_1 reg_count_out_2 reg_count_out_3 reg_count_out_4 reg_count_out_5 reg_count_out_6 reg_count_out_7 reg_count_out_8 reg_count_out_9 reg_count_out_10 reg_count_out_11
.endc
.end
