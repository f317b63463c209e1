lifra comparators decision time and supply current

* -----------------------------------------------------------------------------
* comparator.sp    decision time and current of both comparators
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
.param overdrive = 5m
.param vth_high  = {vcm + 0.4*vref}
.param vth_low   = {vcm - 0.4*vref}
.param ibias     = 0.1u

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
VSS   AVSS   0      0
VAH   AVDDH  0      PWL(0 0 2u {vdd})
VAL   AVDDL  0      PWL(0 0 2u {vdd})
VDD   DVDD   0      PWL(0 0 2u {vdd})

* -----------------------------------------------------------------------------
* Reference and ladder
* -----------------------------------------------------------------------------
VRP   REFP   0      {vcm + vref}
VRN   REFN   0      {vcm - vref}
RRP   REFP   VREFP  100
RRN   REFN   VREFN  100
XLAD  VREFP  VREFN  VTH_HIGH  VTH_LOW  AVSS  lifra_ladder

* -----------------------------------------------------------------------------
* Clock and integrator-side inputs
* -----------------------------------------------------------------------------
* The input steps on falling edges and alternates sign every clock, so the
* rising edges at 11, 13 ... us expect 1 and those at 10, 12 ... us expect 0.
VCK   CLKS   0      PULSE(0 {vdd} 4u 5n 5n 495n 1u)
RCK   CLKS   CLK    100
VIH   INHS   0      PULSE({vth_high - overdrive} {vth_high + overdrive} 4.5u 5n 5n 995n 2u)
RIH   INHS   INH    100
VIL   INLS   0      PULSE({vth_low + overdrive} {vth_low - overdrive} 4.5u 5n 5n 995n 2u)
RIL   INLS   INL    100

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------
* Each bias current is drawn from its comparator's own supply, so the supply
* current figures include the bias leg.
IBH   AVDDH  IBH    {ibias}
IBL   AVDDL  IBL    {ibias}
XH    AVDDH  AVSS   INH      VTH_HIGH  CLK  IBH  OUTH  lifra_comparator_high
XL    AVDDL  AVSS   VTH_LOW  INL       CLK  IBL  OUTL  lifra_comparator_low

* -----------------------------------------------------------------------------
* Sampling flip-flops on the falling edge
* -----------------------------------------------------------------------------
XCI   CLK    AVSS   AVSS  DVDD  DVDD  CLKN  sky130_fd_sc_hd__inv_1
XFH   CLKN   OUTH   AVSS  AVSS  DVDD  DVDD  QH  sky130_fd_sc_hd__dfxtp_1
XFL   CLKN   OUTL   AVSS  AVSS  DVDD  DVDD  QL  sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(dvdd) v(clk) v(outh) v(outl) v(qh) v(ql) i(vah) i(val) v(vth_high) v(vth_low)
tran 1n 18.2u
meas tran supply find v(dvdd) at=9u
let vmid = supply/2
let worst = 0
let wrong = 0

* decisions at the rising edges from 10 us
let k = 0
while k < 8
  let edge = 10u + k*1u
  let start = edge - 100n
  let sample = edge + 900n
  let dh = 1
  let dl = 1
  let sampled_high = -1
  let sampled_low = -1
  if k % 2 = 1
    meas tran dh trig v(clk) val=$&vmid rise=1 td=$&start targ v(outh) val=$&vmid rise=1 td=$&start
    meas tran dl trig v(clk) val=$&vmid rise=1 td=$&start targ v(outl) val=$&vmid rise=1 td=$&start
    let expect = 1
  else
    meas tran dh trig v(clk) val=$&vmid rise=1 td=$&start targ v(outh) val=$&vmid fall=1 td=$&start
    meas tran dl trig v(clk) val=$&vmid rise=1 td=$&start targ v(outl) val=$&vmid fall=1 td=$&start
    let expect = 0
  end
  meas tran sampled_high find v(qh) at=$&sample
  meas tran sampled_low find v(ql) at=$&sample
  if (sampled_high > vmid) ne expect
    let wrong = wrong + 1
  end
  if (sampled_low > vmid) ne expect
    let wrong = wrong + 1
  end
  if dh > worst
    let worst = dh
  end
  if dl > worst
    let worst = dl
  end
  echo "edge $&k: high $&dh s, low $&dl s, sampled $&sampled_high $&sampled_low, expected $&expect"
  let k = k + 1
end

* supply current over eight clocks, bias legs included
meas tran ih avg i(vah) from=10u to=18u
meas tran il avg i(val) from=10u to=18u
let comparator_high_ua = -ih*1e6
let comparator_low_ua = -il*1e6
let comparator_ua = comparator_high_ua
if comparator_low_ua > comparator_ua
  let comparator_ua = comparator_low_ua
end

* a late, missing or wrong decision fails the figure
if worst > 500n
  let wrong = wrong + 1
end
let decision_ns = worst*1e9
if wrong > 0
  let decision_ns = 1000
end
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_ns"
echo "comparator_high_ua = $&comparator_high_ua"
echo "comparator_low_ua = $&comparator_low_ua"
echo "comparator_ua = $&comparator_ua"
.endc
.end
