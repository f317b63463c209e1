lifra bias start-up from a ramped supply

* -----------------------------------------------------------------------------
* startup.sp    bias start-up from zero current
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
.param ramp_fast = 1u
.param ramp_slow = 200u
.param kick      = 2u
.param leak      = 2n
.csparam ramp_fast = {ramp_fast}
.csparam ramp_slow = {ramp_slow}

* -----------------------------------------------------------------------------
* Three copies of the bias, each loaded with its consumers' diodes
* -----------------------------------------------------------------------------
* FAST and SLOW ramp from zero. REFERENCE has its supply up from the start and
* is pushed out of the zero-current state by a bench current pulse on its core,
* so its end value is the operating point even if the start-up circuit fails.
VSS   AVSS   0      0
VFA   AVDDF  0      PWL(0 0 {ramp_fast} {vdd})
VSL   AVDDS  0      PWL(0 0 {ramp_slow} {vdd})
VRE   AVDDR  0      {vdd}
IKR   xbr.vp AVSS   PULSE(0 {kick} 0 10n 10n 2u 1)

* A 2 nA sink on each core's VN stands for the junction leakage that holds a
* real core in its zero state. Without it the models let the weak-inversion
* loop (gain K = 4) leave zero current on its own, and a core with no start-up
* circuit would pass.
ILF   xbf.vn AVSS   {leak}
ILS   xbs.vn AVSS   {leak}
ILR   xbr.vn AVSS   {leak}

XBF   AVDDF  AVSS   AMPF   HIGHF   LOWF   lifra_bias
XBS   AVDDS  AVSS   AMPS   HIGHS   LOWS   lifra_bias
XBR   AVDDR  AVSS   AMPR   HIGHR   LOWR   lifra_bias

* consumer diodes, sized as in the amplifier and the comparators
VMAF  AMPF   AMPFD  0
VMHF  HIGHF  HIGHFD 0
VMLF  LOWF   LOWFD  0
XDAF1 AMPFD  AMPFD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XDAF2 AMPFD  AMPFD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XDHF  HIGHFD HIGHFD AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
XDLF  LOWFD  LOWFD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
VMAS  AMPS   AMPSD  0
VMHS  HIGHS  HIGHSD 0
VMLS  LOWS   LOWSD  0
XDAS1 AMPSD  AMPSD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XDAS2 AMPSD  AMPSD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XDHS  HIGHSD HIGHSD AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
XDLS  LOWSD  LOWSD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
VMAR  AMPR   AMPRD  0
VMHR  HIGHR  HIGHRD 0
VMLR  LOWR   LOWRD  0
XDAR1 AMPRD  AMPRD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XDAR2 AMPRD  AMPRD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XDHR  HIGHRD HIGHRD AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
XDLR  LOWRD  LOWRD  AVSS  AVSS  sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58

.control
set num_threads=1
save i(vfa) i(vsl) i(vre) i(vmaf) i(vmhf) i(vmlf) i(vmas) i(vmhs) i(vmls) i(vmar) i(vmhr) i(vmlr)
tran 20n 400u 0 0.2u

* final values from the reference copy
meas tran amp_end avg i(vmar) from=380u to=400u
meas tran high_end avg i(vmhr) from=380u to=400u
meas tran low_end avg i(vmlr) from=380u to=400u
meas tran supply_end avg i(vre) from=380u to=400u
let ibias_amp_ua = amp_end*1e6
let ibias_high_ua = high_end*1e6
let ibias_low_ua = low_end*1e6
let bias_ua = -supply_end*1e6
echo "ibias_amp_ua = $&ibias_amp_ua"
echo "ibias_high_ua = $&ibias_high_ua"
echo "ibias_low_ua = $&ibias_low_ua"
echo "bias_ua = $&bias_ua"

* worst relative error of the three outputs, for each ramp
let fast_amp = abs(i(vmaf)/amp_end - 1)
let fast_high = abs(i(vmhf)/high_end - 1)
let fast_low = abs(i(vmlf)/low_end - 1)
let fast_pair = (fast_amp + fast_high + abs(fast_amp - fast_high))/2
let error_fast = (fast_pair + fast_low + abs(fast_pair - fast_low))/2
let slow_amp = abs(i(vmas)/amp_end - 1)
let slow_high = abs(i(vmhs)/high_end - 1)
let slow_low = abs(i(vmls)/low_end - 1)
let slow_pair = (slow_amp + slow_high + abs(slow_amp - slow_high))/2
let error_slow = (slow_pair + slow_low + abs(slow_pair - slow_low))/2

* last entry into the 2 % band, counted from the end of each ramp
let last = length(error_fast) - 1
let end_fast = error_fast[last]
let end_slow = error_slow[last]
let t_fast = 1
let t_slow = 1
meas tran t_fast when error_fast=0.02 fall=last
meas tran t_slow when error_slow=0.02 fall=last
let settle_fast = (t_fast - ramp_fast)*1e6
let settle_slow = (t_slow - ramp_slow)*1e6
if settle_fast < 0
  let settle_fast = 0
end
if settle_slow < 0
  let settle_slow = 0
end
let settle_us = settle_fast
if settle_slow > settle_us
  let settle_us = settle_slow
end
if end_fast > 0.02
  let settle_us = 1000
end
if end_slow > 0.02
  let settle_us = 1000
end
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&settle_us"
.endc
.end
