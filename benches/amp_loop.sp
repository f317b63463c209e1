lifra_amp integrator loop gain on lifra_bias, chopper static in either phase

* -----------------------------------------------------------------------------
* amp_loop.sp    amplifier loop gain, margin and unity-gain frequency
* -----------------------------------------------------------------------------

.param chop=0 csum=100f dout=0

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
VDD   AVDD  0     {vdd}
VCM   VCMS  0     {vcm}
RCM   VCMS  INP   100
VCH   CHOPS 0     {chop*vdd}
RCH   CHOPS CHOP  100
VZR   ZEROS 0     0
RZR   ZEROS ZERO  100

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* The comparator outputs of lifra_bias end in the comparators' own diodes.
.include cells/lifra_bias.sp
XBIAS AVDD  0     IBIAS IBH   IBL   lifra_bias
XDH   IBH   IBH   0     0     sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XDL   IBL   IBL   0     0     sky130_fd_pr__nfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------
X1    AVDD 0 INP SUM OUTA CHOP ZERO IBIAS AVDD lifra_amp

* -----------------------------------------------------------------------------
* Integrator load
* -----------------------------------------------------------------------------
* Rin and the idle Rp end at 0.9 V sources through 100 Ohm.
VIN   VINS  0     {vcm}
RVI   VINS  VIN   100
VDMP  VDMPS 0     {vcm}
RVD   VDMPS VDMP  100
XRIN  SUM   VIN   0     lifra_resistor
XRP   SUM   VDMP  0     lifra_resistor

* Ci as twelve 1.67 pF units, bottom plate (c1, met3) on OUT
XCI1  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI2  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI3  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI4  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI5  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI6  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI7  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI8  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI9  SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI10 SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI11 SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78
XCI12 SUM   OUT   sky130_fd_pr__cap_mim_m3_1 w=28.78 l=28.78

* steering switches, dummy and wiring on SUM; comparator inputs on OUT
CSUM  SUM   0     {csum}
COUT  OUT   0     400f

* -----------------------------------------------------------------------------
* Loop break
* -----------------------------------------------------------------------------
* Double injection at the amplifier output. LDC closes the loop for the
* operating point only; at 1 Hz it is 6 TOhm, far above every impedance here.
* VDO sets OUT's operating point dout above SUM, so the gain is read across
* the swing.
VLI   OUT   OUTA  dc 0 ac 1
ILI   0     OUT   dc 0 ac 0
LDC   OUT   XDC   1e12
VDO   XDC   SUM   {dout}

.control
set num_threads=1
save v(OUT) v(OUTA) v(INP) v(SUM) i(VLI)
set gain_worst = 1e9
set margin_worst = 1e9
set unity_worst = 1e9
set unity_most = 0

foreach level 0.6 0.9 1.2
  foreach phase 0 1
    alterparam chop = $phase
    let offset_out = $level - 0.9
    alterparam dout = $&offset_out
    reset
    op
    set out_level = $&v(out)

    * voltage injection
    alter VLI acmag = 1
    alter ILI acmag = 0
    ac dec 40 1 1g
    let tv = -v(outa)/v(out)
    let gain = mag(v(outa)/(v(inp) - v(sum)))
    let gain_db = 20*log10(gain[0])
    set vplot = $curplot

    * current injection
    alter VLI acmag = 0
    alter ILI acmag = 1
    ac dec 40 1 1g
    let tv = {$vplot}.tv
    let ti = i(vli)/(1 - i(vli))
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    meas ac unity when tmag=1 fall=1
    meas ac phase_unity find tph at=unity
    let margin = 180 + phase_unity
    let unity_mhz = unity/1e6
    let gain_db = {$vplot}.gain_db
    echo "out $out_level V, phase $phase: gain $&gain_db dB, margin $&margin deg, unity $&unity_mhz MHz"

    if gain_db < $gain_worst
      set gain_worst = "$&gain_db"
    end
    if margin < $margin_worst
      set margin_worst = "$&margin"
    end
    if unity_mhz < $unity_worst
      set unity_worst = "$&unity_mhz"
    end
    if unity_mhz > $unity_most
      set unity_most = "$&unity_mhz"
    end
  end
end

echo "dc_gain_db = $gain_worst"
echo "phase_margin_deg = $margin_worst"
echo "unity_gain_mhz = $unity_worst"
echo "unity_gain_mhz = $unity_most"
.endc
.end
