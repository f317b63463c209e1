* -----------------------------------------------------------------------------
* integrator_fixture.sp    integrator with bias, ladder and comparator loads
* -----------------------------------------------------------------------------
* Slot timing follows the sequencer: ZERO opens at tzero, packets start on
* even falling edges (tzero + 2k us), CHOP toggles on odd ones and the
* comparators strobe on rising edges. The including deck sets vin, test,
* fire_up, fire_down (0 or 1) and slots (slots from one packet to the next).
* shift=1 delays the packet train by one slot, so packets start with CHOP low.

.param tzero=12u
.param period={2u*slots}
.param shift=0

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
* Timing signals, 5 ns edges through 100 ohm
* -----------------------------------------------------------------------------
VCLK    CLK_S   0  pulse(0 {vdd} {tzero-11.5u} 5n 5n 495n 1u)
RCLK    CLK_S   CLK       100
VZERO   ZERO_S  0  pwl(0 {vdd} {tzero} {vdd} {tzero+5n} 0)
RZERO   ZERO_S  ZERO      100
VCHOP   CHOP_S  0  pulse(0 {vdd} {tzero+1u} 5n 5n 1.995u 4u)
RCHOPS  CHOP_S  CHOP      100
VTEST   TEST_S  0  {test*vdd}
RTEST   TEST_S  TEST      100
VUP     UP_S    0  pulse(0 {fire_up*vdd} {tzero+2u+2u*shift} 5n 5n 1.995u {period})
RUP     UP_S    FIRE_UP   100
VDOWN   DOWN_S  0  pulse(0 {fire_down*vdd} {tzero+2u+2u*shift} 5n 5n 1.995u {period})
RDOWN   DOWN_S  FIRE_DOWN 100

* -----------------------------------------------------------------------------
* Integrator with its bias and comparator loads
* -----------------------------------------------------------------------------
.include cells/lifra_integrator.sp
XINT    AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN TEST FIRE_UP FIRE_DOWN
+       CHOP ZERO IBIAS_AMP OUT  lifra_integrator
XBIAS   AVDD AVSS IBIAS_AMP IBIAS_HIGH IBIAS_LOW                     lifra_bias
XLADDER VREFP VREFN VTH_HIGH VTH_LOW AVSS                            lifra_ladder
XHIGH   AVDD AVSS OUT VTH_HIGH CLK IBIAS_HIGH COMPARE_HIGH           lifra_comparator_high
XLOW    AVDD AVSS VTH_LOW OUT CLK IBIAS_LOW COMPARE_LOW              lifra_comparator_low
CLHIGH  COMPARE_HIGH  DVSS  5f
CLLOW   COMPARE_LOW   DVSS  5f
