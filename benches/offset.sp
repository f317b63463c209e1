lifra offset: input-referred offset with TEST high, chopper on

* -----------------------------------------------------------------------------
* offset.sp    integrator offset and charge into SUM
* -----------------------------------------------------------------------------

* Run A shorts the input to VCM through the TEST mux, run B applies a 1 mV
* step and run C repeats A with the chopper held in phase A. All three sample
* OUT at mid-clock over the same five chopper periods, and average SUM, VCM,
* VIN and the VIN source current over that window for drift.py's charge
* figures.
.param vin=0
.param test=1
.param fire_up=0
.param fire_down=0
.param slots=2

.include benches/integrator_fixture.sp

.options reltol=1e-5 klu
.control
set num_threads=1
save v(OUT) v(VIN_S) v(VCM_S) v(VIN) v(VCM) v(CHOP) v(xint.sum) i(VVIN)
echo "window_us = 20"

* run A, chopper running
tran 10n 34u 0 50n
meas tran out_a_start find v(OUT) at=13.5u
meas tran out_a_end find v(OUT) at=33.5u
meas tran sum_a avg v(xint.sum) from=13.5u to=33.5u
meas tran vcm_a avg v(VCM) from=13.5u to=33.5u
echo "out_a_start = $&out_a_start"
echo "out_a_end = $&out_a_end"
echo "sum_a = $&sum_a"
echo "vcm_a = $&vcm_a"

* run B, 1 mV step
alterparam test=0
alterparam vin=1m
reset
tran 10n 34u 0 50n
meas tran out_b_start find v(OUT) at=13.5u
meas tran out_b_end find v(OUT) at=33.5u
let rin_drop = v(VIN) - v(xint.sum)
let rin_current = -i(VVIN)
meas tran rin_volt_b avg rin_drop from=13.5u to=33.5u
meas tran rin_amp_b avg rin_current from=13.5u to=33.5u
echo "out_b_start = $&out_b_start"
echo "out_b_end = $&out_b_end"
echo "rin_volt_b = $&rin_volt_b"
echo "rin_amp_b = $&rin_amp_b"
meas tran vin_b find v(VIN_S) at=33.5u
meas tran vcm_b find v(VCM_S) at=33.5u
let step = (vin_b - vcm_b) * 1e6
echo "step_uv = $&step"

* run C, chopper held
alterparam test=1
alterparam vin=0
reset
alter @vchop[pulse] = [ 0 0 13u 5n 5n 1.995u 4u ]
tran 10n 34u 0 50n
meas tran out_c_start find v(OUT) at=13.5u
meas tran out_c_end find v(OUT) at=33.5u
meas tran sum_c avg v(xint.sum) from=13.5u to=33.5u
meas tran vcm_c avg v(VCM) from=13.5u to=33.5u
meas tran chop_c max v(CHOP) from=13.5u to=33.5u
echo "out_c_start = $&out_c_start"
echo "out_c_end = $&out_c_end"
echo "sum_c = $&sum_c"
echo "vcm_c = $&vcm_c"
echo "chop_held_max = $&chop_c"
.endc
.end
