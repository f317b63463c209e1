lifra_amp open-loop DC gain in unity feedback, chopper static

* -----------------------------------------------------------------------------
* amp_dc.sp    amplifier DC gain about its own operating point
* -----------------------------------------------------------------------------

.param vcm=0.9 chop=0

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
VDD   AVDD  0     {vdd}
VBS   BSUP  0     {vdd}
IBS   BSUP  IBIAS 0.5u
VCM   VCMS  0     {vcm}
RCM   VCMS  INP   100
VCH   CHOPS 0     {chop*vdd}
RCH   CHOPS CHOP  100
VZR   ZEROS 0     0
RZR   ZEROS ZERO  100

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------
X1    AVDD 0 INP INN OUT CHOP ZERO IBIAS AVDD lifra_amp

* -----------------------------------------------------------------------------
* Unity feedback and load
* -----------------------------------------------------------------------------
* LFB closes the loop for the operating point only; at 1 Hz it is 6 TOhm, so
* the loop is open there and CIN drives INN from VAC.
LFB   OUT   INN   1e12
CIN   INN   XAC   1
VAC   XAC   0     dc 0 ac 1

* Ci as the integrator's twelve units; comparator inputs on OUT
XCI   INN   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78 m=12
COUT  OUT   0     50f

.control
set num_threads=1
save v(OUT) v(INP) v(INN)
set gain_worst = 1e9

foreach phase 0 1
  alterparam chop = $phase
  reset
  ac dec 1 1 10
  let gain = mag(v(out)/(v(inp) - v(inn)))
  let gain_db = 20*log10(gain[0])
  echo "phase $phase: gain $&gain_db dB"
  if gain_db < $gain_worst
    set gain_worst = "$&gain_db"
  end
end

echo "dc_gain_db = $gain_worst"
.endc
.end
