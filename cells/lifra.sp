* -----------------------------------------------------------------------------
* lifra.sp    converter macro with counter
* -----------------------------------------------------------------------------


.subckt lifra AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN CLK RESET_N TEST
+ CHOP_EN SAMPLE COUNT_0 COUNT_1 COUNT_2 COUNT_3 COUNT_4 COUNT_5 COUNT_6 COUNT_7
+ COUNT_8 COUNT_9 COUNT_10 COUNT_11 OVERFLOW OVERLOAD PULSE_UP PULSE_DOWN

XCORE   AVDD AVSS DVDD DVSS VIN VCM VCM_DUMP VREFP VREFN CLK RESET_N TEST CHOP_EN
+       PULSE_UP PULSE_DOWN OVERLOAD_EVENT  lifra_core

* counter clock buffered as the sequencer's, for the same transition limit
XCKCNT  CLK DVSS DVSS DVDD DVDD CLK_COUNT  sky130_fd_sc_hd__clkbuf_2
XCOUNT  DVDD DVSS CLK_COUNT RESET_N SAMPLE PULSE_UP PULSE_DOWN OVERLOAD_EVENT
+       COUNT_0 COUNT_1 COUNT_2 COUNT_3 COUNT_4 COUNT_5 COUNT_6 COUNT_7
+       COUNT_8 COUNT_9 COUNT_10 COUNT_11 OVERFLOW OVERLOAD  lifra_counter

* wire loads
CWUP    PULSE_UP        DVSS  10f
CWDOWN  PULSE_DOWN      DVSS  10f
CWOVL   OVERLOAD_EVENT  DVSS  5f

.ends lifra
