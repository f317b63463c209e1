lifra offset: input-referred offset with TEST high, chopper on

* Run A shorts the input to VCM through the TEST mux, run B applies a 1 mV
* step. Both sample OUT at mid-clock over the same five chopper periods.
.param vin=0
.param test=1
.param fire_up=0
.param fire_down=0
.param slots=2

.include benches/integrator_fixture.sp

.options reltol=1e-5 klu
.control
set num_threads=1
save v(OUT) v(VIN_S) v(VCM_S)
tran 10n 34u 0 50n
meas tran out_a_start find v(OUT) at=13.5u
meas tran out_a_end find v(OUT) at=33.5u
echo "out_a_start = $&out_a_start"
echo "out_a_end = $&out_a_end"
alterparam test=0
alterparam vin=1m
reset
tran 10n 34u 0 50n
meas tran out_b_start find v(OUT) at=13.5u
meas tran out_b_end find v(OUT) at=33.5u
echo "out_b_start = $&out_b_start"
echo "out_b_end = $&out_b_end"
meas tran vin_b find v(VIN_S) at=33.5u
meas tran vcm_b find v(VCM_S) at=33.5u
let step = (vin_b - vcm_b) * 1e6
echo "step_uv = $&step"
.endc
.end
