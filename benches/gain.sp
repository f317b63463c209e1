lifra gain: reset-packet charge against the balanced input charge

* One packet in every (slots) slots balances vin = vref/slots. Run A has the
* pattern, run B has none, and both sample OUT at mid-clock over the same
* whole chopper periods and packet periods.
.param vin=0.25
.param slots={max(1, floor(vref/abs(vin)+0.5))}
.param pattern=1
.param fire_up={pattern*(vin > 0 ? 1 : 0)}
.param fire_down={pattern*(vin > 0 ? 0 : 1)}
.param test=0
.param window={max(8u, 2u*slots)}
.param tstart={tzero+1.5u}
.param tend={tstart+window}

* window edges, read back by the control block
VTSTART TSTART 0 {tstart}
VTEND   TEND   0 {tend}

.include benches/integrator_fixture.sp

.options reltol=1e-4 klu
.control
set num_threads=1
save v(OUT) v(TSTART) v(TEND)
tran 10n 30u 0 50n
let start = v(TSTART)[0]
let end = v(TEND)[0]
meas tran out_a_start find v(OUT) at=$&start
meas tran out_a_end find v(OUT) at=$&end
echo "out_a_start = $&out_a_start"
echo "out_a_end = $&out_a_end"
alterparam pattern=0
reset
tran 10n 30u 0 50n
let start = v(TSTART)[0]
let end = v(TEND)[0]
meas tran out_b_start find v(OUT) at=$&start
meas tran out_b_end find v(OUT) at=$&end
echo "out_b_start = $&out_b_start"
echo "out_b_end = $&out_b_end"
.endc
.end
