lifra packet charge: steering switch error in situ on the integrator

* -----------------------------------------------------------------------------
* packet_charge.sp    net packet charge left in SUM by the switch
* -----------------------------------------------------------------------------

* An up packet fires at tzero+2u and a down packet at tzero+10u, both on even
* falling edges. Run B fires nothing, runs A2 and A4 fire packets of 2 and 4 us.
* The 2 us difference between A4 and A2 carries exactly I_Rp*2us and scales
* OUT's steps, so the intercept 2*D2 - D4 holds only the edge charge of the
* switch, with neither Ci, Rp nor the amplifier's offset in it. The sample
* times in the control block assume tzero=12u.
.param tzero=12u
.param length=2u
.param fire=1
.param tup={tzero+2u}
.param tdown={tzero+10u}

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
* The ladder has its own reference sources, so that the integrator's VREFP and
* VREFN pins carry the Rp currents alone.
VVIN    VIN_S   0  {vcm}
RVIN    VIN_S   VIN       100
VVCM    VCM_S   0  {vcm}
RVCM    VCM_S   VCM       100
VDUMP   DUMP_S  0  {vcm}
RDUMP   DUMP_S  VCM_DUMP  100
VREFP   REFP_S  0  {vcm+vref}
RREFP   REFP_S  VREFP     100
VREFN   REFN_S  0  {vcm-vref}
RREFN   REFN_S  VREFN     100
VLADP   LADP_S  0  {vcm+vref}
RLADP   LADP_S  LADP      100
VLADN   LADN_S  0  {vcm-vref}
RLADN   LADN_S  LADN      100

* -----------------------------------------------------------------------------
* Timing signals, 5 ns edges through 100 ohm
* -----------------------------------------------------------------------------
VCLK    CLK_S   0  pulse(0 {vdd} {tzero-11.5u} 5n 5n 495n 1u)
RCLK    CLK_S   CLK       100
VZERO   ZERO_S  0  pwl(0 {vdd} {tzero} {vdd} {tzero+5n} 0)
RZERO   ZERO_S  ZERO      100
VCHOP   CHOP_S  0  pulse(0 {vdd} {tzero+1u} 5n 5n 1.995u 4u)
RCHOPS  CHOP_S  CHOP      100
VUP     UP_S    0  pwl(0 0 {tup} 0 {tup+5n} {fire*vdd} {tup+length} {fire*vdd} {tup+length+5n} 0)
RUP     UP_S    FIRE_UP   100
VDOWN   DOWN_S  0  pwl(0 0 {tdown} 0 {tdown+5n} {fire*vdd} {tdown+length} {fire*vdd} {tdown+length+5n} 0)
RDOWN   DOWN_S  FIRE_DOWN 100

* -----------------------------------------------------------------------------
* Integrator with its bias and comparator loads
* -----------------------------------------------------------------------------
* The comparators must stay, because their reset kick on OUT moves SUM by
* about 20 mV at the falling edges on which the switch acts.
.include cells/lifra_integrator.sp
XINT    AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN DVSS FIRE_UP FIRE_DOWN
+       CHOP ZERO IBIAS_AMP OUT  lifra_integrator
XBIAS   AVDD AVSS IBIAS_AMP IBIAS_HIGH IBIAS_LOW                     lifra_bias
XLADDER LADP LADN VTH_HIGH VTH_LOW AVSS                              lifra_ladder
XHIGH   AVDD AVSS OUT VTH_HIGH CLK IBIAS_HIGH COMPARE_HIGH           lifra_comparator_high
XLOW    AVDD AVSS VTH_LOW OUT CLK IBIAS_LOW COMPARE_LOW              lifra_comparator_low
CLHIGH  COMPARE_HIGH  DVSS  5f
CLLOW   COMPARE_LOW   DVSS  5f

* Edge charges are a few fC on 2 pC packets. The default chgtol moves them by
* 0.7 fC at fast_hot, and reltol=1e-5 moves them by less than 0.01 fC.
.options reltol=1e-4 chgtol=1e-17 klu

.control
set num_threads=1
save v(OUT) i(VREFP) i(VREFN)

* -----------------------------------------------------------------------------
* Run B, no packets
* -----------------------------------------------------------------------------
alterparam fire=0
reset
tran 10n 30u 0 20n
meas tran b_up_start  find v(OUT) at=13.75u
meas tran b_up_2      find v(OUT) at=16.25u
meas tran b_up_4      find v(OUT) at=18.25u
meas tran b_down_start find v(OUT) at=21.75u
meas tran b_down_2    find v(OUT) at=24.25u
meas tran b_down_4    find v(OUT) at=26.25u

* -----------------------------------------------------------------------------
* Run A2, packets of 2 us
* -----------------------------------------------------------------------------
alterparam fire=1
alterparam length=2u
reset
tran 10n 30u 0 20n
meas tran a2_up_start   find v(OUT) at=13.75u
meas tran a2_up_end     find v(OUT) at=16.25u
meas tran a2_down_start find v(OUT) at=21.75u
meas tran a2_down_end   find v(OUT) at=24.25u
meas tran current_up    avg i(VREFN) from=14.5u to=15.5u
meas tran current_down  avg i(VREFP) from=22.5u to=23.5u

* -----------------------------------------------------------------------------
* Run A4, packets of 4 us
* -----------------------------------------------------------------------------
alterparam length=4u
reset
tran 10n 30u 0 20n
meas tran a4_up_start   find v(OUT) at=13.75u
meas tran a4_up_end     find v(OUT) at=18.25u
meas tran a4_down_start find v(OUT) at=21.75u
meas tran a4_down_end   find v(OUT) at=26.25u

* -----------------------------------------------------------------------------
* Edge charge of each packet
* -----------------------------------------------------------------------------
* Each step is taken against run B over the same window, so the drift from
* offset and chopper injection drops out.
let up_2 = (tran2.a2_up_end - tran2.a2_up_start) - (tran1.b_up_2 - tran1.b_up_start)
let up_4 = (a4_up_end - a4_up_start) - (tran1.b_up_4 - tran1.b_up_start)
let down_2 = (tran2.a2_down_end - tran2.a2_down_start) - (tran1.b_down_2 - tran1.b_down_start)
let down_4 = (a4_down_end - a4_down_start) - (tran1.b_down_4 - tran1.b_down_start)
let packet_up_pc = abs(tran2.current_up) * 2u * 1e12
let packet_down_pc = abs(tran2.current_down) * 2u * 1e12
let packet_charge_up_fc = -1e3 * packet_up_pc * (2 * up_2 - up_4) / abs(up_4 - up_2)
let packet_charge_down_fc = -1e3 * packet_down_pc * (2 * down_2 - down_4) / abs(down_4 - down_2)
echo "packet_up_pc = $&packet_up_pc"
echo "packet_down_pc = $&packet_down_pc"
echo "packet_charge_up_fc = $&packet_charge_up_fc"
echo "packet_charge_down_fc = $&packet_charge_down_fc"
if abs(packet_charge_up_fc) > abs(packet_charge_down_fc)
  let switch_charge_fc = packet_charge_up_fc
else
  let switch_charge_fc = packet_charge_down_fc
end
echo "switch_charge_fc = $&switch_charge_fc"
.endc
.end
