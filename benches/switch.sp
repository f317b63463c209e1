lifra_switch and lifra_input resistance, leakage and packet charge

* -----------------------------------------------------------------------------
* switch.sp    steering switch and TEST mux figures
* -----------------------------------------------------------------------------

.param vcm_level=0.9 vref_high=1.4 vin_low=0.4 vin_high=1.4

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Each block has its own DVDD source so that its current can be read alone.
VSS   DVSS  0     0
VDD   DVDD  0     dc {vdd} pwl(0 0 0.2u {vdd})
VDDS  DVDDS 0     dc {vdd} pwl(0 0 0.2u {vdd})
VDDM  DVDDM 0     dc {vdd} pwl(0 0 0.2u {vdd})
VHI   HIGH  0     dc {vdd} pwl(0 0 0.2u {vdd})

* -----------------------------------------------------------------------------
* Steering switch resistance
* -----------------------------------------------------------------------------
RRF   HIGH  FIRER 100
IRON  0     FROMR 0
XSR   DVDD DVSS FIRER FROMR SUMR DUMPR DVDD lifra_switch
RRS   SUMR  SUMRS 10
VRS   SUMRS 0     {vcm_level}
RRD   DUMPR DUMPRS 100
VRD   DUMPRS 0    {vcm_level}

* -----------------------------------------------------------------------------
* TEST mux resistance
* -----------------------------------------------------------------------------
* OUT carries Rin to a 0.9 V summing node; the test current is taken as a
* difference of two sweeps so that the Rin current drops out.
RMT   DVSS  TESTR 100
VMI   VINRS 0     {vin_low}
RMI   VINRS VINR  100
VMC   VCMRS 0     {vcm_level}
RMC   VCMRS VCMR  100
XMR   DVDD DVSS TESTR VINR VCMR OUTR lifra_input
IMR   OUTR  0     0
XRR   OUTR  SUMM  DVSS lifra_resistor
VMS   SUMM  0     {vcm_level}

* -----------------------------------------------------------------------------
* TEST mux leakage
* -----------------------------------------------------------------------------
* Four muxes with OUT held at 0.9 V: TEST high with VIN low and high, and TEST
* low with VCM low and high.
RL1T  HIGH  TESTL1 100
VL1I  VL1IS 0     {vin_low}
RL1I  VL1IS VINL1 100
VL1C  VL1CS 0     {vcm_level}
RL1C  VL1CS VCML1 100
XML1  DVDD DVSS TESTL1 VINL1 VCML1 OUTL1 lifra_input
VL1O  OUTL1 0     {vcm_level}

RL2T  HIGH  TESTL2 100
VL2I  VL2IS 0     {vin_high}
RL2I  VL2IS VINL2 100
VL2C  VL2CS 0     {vcm_level}
RL2C  VL2CS VCML2 100
XML2  DVDD DVSS TESTL2 VINL2 VCML2 OUTL2 lifra_input
VL2O  OUTL2 0     {vcm_level}

RL3T  DVSS  TESTL3 100
VL3I  VL3IS 0     {vcm_level}
RL3I  VL3IS VINL3 100
VL3C  VL3CS 0     {vin_low}
RL3C  VL3CS VCML3 100
XML3  DVDD DVSS TESTL3 VINL3 VCML3 OUTL3 lifra_input
VL3O  OUTL3 0     {vcm_level}

RL4T  DVSS  TESTL4 100
VL4I  VL4IS 0     {vcm_level}
RL4I  VL4IS VINL4 100
VL4C  VL4CS 0     {vin_high}
RL4C  VL4CS VCML4 100
XML4  DVDD DVSS TESTL4 VINL4 VCML4 OUTL4 lifra_input
VL4O  OUTL4 0     {vcm_level}

* -----------------------------------------------------------------------------
* Packets
* -----------------------------------------------------------------------------
* Both switches fire together. The first one's Rp ends at 0.9 V, so its
* packet carries only injected charge. The second one's Rp is fed from 1.4 V
* through a reference-end mux copy and carries 1 uA.
VFIRE FIRES 0     pulse(0 {vdd} 1u 5n 5n 1.995u 10u)
RF0   FIRES FIRE0 100
RF1   FIRES FIRE1 100

VQ0R  Q0RS  0     {vcm_level}
RQ0R  Q0RS  Q0R   100
XRP0  Q0R   FROM0 DVSS lifra_resistor
XQ0   DVDDS DVSS FIRE0 FROM0 SUM0 DUMP0 DVDD lifra_switch
RQ0S  SUM0  SUM0S 10
VQ0S  SUM0S 0     {vcm_level}
RQ0D  DUMP0 DUMP0S 100
VQ0D  DUMP0S 0    {vcm_level}

VQ1R  Q1RS  0     {vref_high}
RQ1R  Q1RS  Q1R   100
VQ1C  Q1CS  0     {vcm_level}
RQ1C  Q1CS  Q1C   100
XQI   DVDDM DVSS DVSS Q1R Q1C Q1M lifra_input
XRP1  Q1M   FROM1 DVSS lifra_resistor
XQ1   DVDD DVSS FIRE1 FROM1 SUM1 DUMP1 DVDD lifra_switch
RQ1S  SUM1  SUM1S 10
VQ1S  SUM1S 0     {vcm_level}
RQ1D  DUMP1 DUMP1S 100
VQ1D  DUMP1S 0    {vcm_level}

* Charge figures are in fC, so the charge tolerance is set far below the default.
.options reltol=1e-4 abstol=1e-12 chgtol=1e-17

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Switch drop and resistance
* -----------------------------------------------------------------------------
save v(FROMR) v(SUMR)
dc IRON 0 1u 0.1u
let drop = v(FROMR) - v(SUMR)
let drop_01 = 999
let drop_03 = 999
let drop_10 = 999
meas dc drop_01 find drop at=0.1u
meas dc drop_03 find drop at=0.3u
meas dc drop_10 find drop at=1u
let switch_ron_kohm = drop_01 / 0.1u / 1k
let switch_drop_300na_mv = drop_03 * 1k
let switch_drop_1ua_mv = drop_10 * 1k
echo "switch_ron_kohm = $&switch_ron_kohm"
echo "switch_drop_300na_mv = $&switch_drop_300na_mv"
echo "switch_drop_1ua_mv = $&switch_drop_1ua_mv"

* -----------------------------------------------------------------------------
* Mux resistance over VIN
* -----------------------------------------------------------------------------
save v(VINR) v(OUTR)
alter IMR dc=0
dc VMI 0.4 1.4 0.02
let drop_zero = v(VINR) - v(OUTR)
alter IMR dc=10u
dc VMI 0.4 1.4 0.02
let ron_ohm = (v(VINR) - v(OUTR) - dc2.drop_zero) / 10u
let ron_max = 1e6
let ron_min = 1e6
meas dc ron_max max ron_ohm
meas dc ron_min min ron_ohm
let mux_ron_ohm = ron_max
let mux_ron_min_ohm = ron_min
echo "mux_ron_ohm = $&mux_ron_ohm"
echo "mux_ron_min_ohm = $&mux_ron_min_ohm"

* -----------------------------------------------------------------------------
* Mux leakage into OUT
* -----------------------------------------------------------------------------
save i(VL1O) i(VL2O) i(VL3O) i(VL4O)
op
let leak_test_low = abs(i(VL1O))
let leak_test_high = abs(i(VL2O))
let leak_normal_low = abs(i(VL3O))
let leak_normal_high = abs(i(VL4O))
let mux_leak_na = 1e9 * max(max(leak_test_low, leak_test_high), max(leak_normal_low, leak_normal_high))
echo "mux_leak_na = $&mux_leak_na"

* -----------------------------------------------------------------------------
* Packet charge, on-time and gate skew
* -----------------------------------------------------------------------------
save i(VQ0S) i(VQ1S) i(VDDS) i(VDDM) v(XQ1.GSN) v(XQ1.GDN) v(XQ1.GMN) v(FIRES) v(HIGH)
tran 0.1n 4u
let q0 = 999
let q1 = 999
let current_packet = 1p
meas tran q0 integ i(VQ0S) from=0.5u to=3.8u
meas tran q1 integ i(VQ1S) from=0.5u to=3.8u
let q_close = 999
let q_open = 999
meas tran q_close integ i(VQ0S) from=0.5u to=2u
meas tran q_open integ i(VQ0S) from=2u to=3.8u
meas tran current_packet avg i(VQ1S) from=1.5u to=2.5u
let held_charge_fc = q0 * 1e15
let switch_ontime_ns = ((q1 - q0) / current_packet - 2u) * 1e9
echo "held_charge_fc = $&held_charge_fc"
let held_charge_close_fc = q_close * 1e15
let held_charge_open_fc = q_open * 1e15
echo "held_charge_close_fc = $&held_charge_close_fc"
echo "held_charge_open_fc = $&held_charge_open_fc"
echo "switch_ontime_ns = $&switch_ontime_ns"

let supply_level = 0
meas tran supply_level find v(HIGH) at=0.9u
let half = supply_level / 2
let sum_close = 0
let dump_open = 1
let dump_close = 0
let sum_open = 1
meas tran sum_close when v(XQ1.GSN)=$&half rise=1 td=0.5u
meas tran dump_open when v(XQ1.GDN)=$&half fall=1 td=0.5u
meas tran dump_close when v(XQ1.GDN)=$&half rise=1 td=0.5u
meas tran sum_open when v(XQ1.GSN)=$&half fall=1 td=0.5u
let main_open = 1
let main_close = 0
meas tran main_open when v(XQ1.GMN)=$&half fall=1 td=0.5u
meas tran main_close when v(XQ1.GMN)=$&half rise=1 td=0.5u
let overlap_rise = dump_open - sum_close
let overlap_fall = sum_open - dump_close
let gap_rise = sum_close - main_open
let gap_fall = main_close - sum_open
let switch_skew_ns = 1e9 * max(max(abs(overlap_rise), abs(overlap_fall)), max(abs(gap_rise), abs(gap_fall)))
let switch_overlap_ns = 1e9 * min(overlap_rise, overlap_fall)
let switch_gap_ns = 1e9 * min(gap_rise, gap_fall)
echo "switch_overlap_ns = $&switch_overlap_ns"
echo "switch_gap_ns = $&switch_gap_ns"
let delay_close = 1
meas tran delay_close trig v(FIRES) val=$&half rise=1 targ v(XQ1.GSN) val=$&half rise=1 td=0.5u
let switch_delay_ns = delay_close * 1e9
echo "switch_skew_ns = $&switch_skew_ns"
echo "switch_delay_ns = $&switch_delay_ns"

let idd_switch = 1
let idd_mux = 1
meas tran idd_switch avg i(VDDS) from=0.6u to=0.95u
meas tran idd_mux avg i(VDDM) from=0.6u to=0.95u
let switch_idd_na = abs(idd_switch) * 1e9
let mux_idd_na = abs(idd_mux) * 1e9
echo "switch_idd_na = $&switch_idd_na"
echo "mux_idd_na = $&mux_idd_na"

let q_supply = 1
let leak_sum = 1
meas tran q_supply integ i(VDDS) from=0.5u to=3.8u
meas tran leak_sum avg i(VQ0S) from=0.6u to=0.95u
let switch_packet_supply_fc = abs(q_supply) * 1e15
let switch_sum_leak_pa = abs(leak_sum) * 1e12
echo "switch_packet_supply_fc = $&switch_packet_supply_fc"
echo "switch_sum_leak_pa = $&switch_sum_leak_pa"

.endc
.end
