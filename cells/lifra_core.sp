* -----------------------------------------------------------------------------
* lifra_core.sp    integrator, comparators, bias and sequencer
* -----------------------------------------------------------------------------


.subckt lifra_core AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN CLK RESET_N
+ TEST CHOP_EN PULSE_UP PULSE_DOWN OVERLOAD_EVENT

* -----------------------------------------------------------------------------
* Integrator
* -----------------------------------------------------------------------------
XINT    AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN TEST FIRE_UP FIRE_DOWN
+       CHOP ZERO IBIAS_AMP OUT  lifra_integrator

* -----------------------------------------------------------------------------
* Thresholds and comparators
* -----------------------------------------------------------------------------
XLADDER VREFP VREFN VTH_HIGH VTH_LOW AVSS                            lifra_ladder
XHIGH   AVDD AVSS OUT VTH_HIGH CLK IBIAS_HIGH COMPARE_HIGH           lifra_comparator_high
XLOW    AVDD AVSS VTH_LOW OUT CLK IBIAS_LOW COMPARE_LOW              lifra_comparator_low

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XBIAS   AVDD AVSS IBIAS_AMP IBIAS_HIGH IBIAS_LOW                     lifra_bias

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------
* The flip-flops see CLK through a kit clock buffer. The pin's 5 ns edges are
* beyond the cells' 1.5 ns transition limit, and the master-slave pairs race
* through on such an edge.
XCKSEQ  CLK DVSS DVSS DVDD DVDD CLK_SEQ  sky130_fd_sc_hd__clkbuf_2
XSEQ    DVDD DVSS CLK_SEQ RESET_N CHOP_EN COMPARE_HIGH COMPARE_LOW FIRE_UP FIRE_DOWN
+       CHOP ZERO PULSE_UP PULSE_DOWN OVERLOAD_EVENT  lifra_sequencer

* wire loads
CWHIGH  COMPARE_HIGH  DVSS  5f
CWLOW   COMPARE_LOW   DVSS  5f
CWFU    FIRE_UP       DVSS  10f
CWFD    FIRE_DOWN     DVSS  10f
CWCHOP  CHOP          DVSS  10f
CWZERO  ZERO          DVSS  10f
CWVTH   VTH_HIGH      AVSS  10f
CWVTL   VTH_LOW       AVSS  10f

.ends lifra_core
