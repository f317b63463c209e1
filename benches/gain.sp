lifra gain: reset-packet charge against the balanced input charge

* -----------------------------------------------------------------------------
* gain.sp    gain error from integrator drifts
* -----------------------------------------------------------------------------
* One packet in every (slots) slots balances vin = vref/slots. Runs A and C
* carry the pattern, starting with CHOP high and with CHOP low. Run B has no
* pattern, and run Z has none and TEST high, for the offset drift alone. Each
* window holds whole chopper periods and whole packet periods, and C's window
* is B's and Z's second one.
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

* run A, packets from CHOP high
tran 10n 32u 0 50n
let start = v(TSTART)[0]
let end = v(TEND)[0]
let start_late = start + 2u
let end_late = end + 2u
meas tran out_a_start find v(OUT) at=$&start
meas tran out_a_end find v(OUT) at=$&end
echo "out_a_start = $&out_a_start"
echo "out_a_end = $&out_a_end"

* run C, packets from CHOP low
alterparam shift=1
reset
tran 10n 32u 0 50n
let start = v(TSTART)[0]
let end = v(TEND)[0]
let start_late = start + 2u
let end_late = end + 2u
meas tran out_c_start find v(OUT) at=$&start_late
meas tran out_c_end find v(OUT) at=$&end_late
echo "out_c_start = $&out_c_start"
echo "out_c_end = $&out_c_end"

* run B, no packets
alterparam shift=0
alterparam pattern=0
reset
tran 10n 32u 0 50n
let start = v(TSTART)[0]
let end = v(TEND)[0]
let start_late = start + 2u
let end_late = end + 2u
meas tran out_b_start find v(OUT) at=$&start
meas tran out_b_end find v(OUT) at=$&end
meas tran out_d_start find v(OUT) at=$&start_late
meas tran out_d_end find v(OUT) at=$&end_late
echo "out_b_start = $&out_b_start"
echo "out_b_end = $&out_b_end"
echo "out_d_start = $&out_d_start"
echo "out_d_end = $&out_d_end"

* run Z, input shorted to VCM
alterparam test=1
reset
tran 10n 32u 0 50n
let start = v(TSTART)[0]
let end = v(TEND)[0]
let start_late = start + 2u
let end_late = end + 2u
meas tran out_z_start find v(OUT) at=$&start
meas tran out_z_end find v(OUT) at=$&end
meas tran out_y_start find v(OUT) at=$&start_late
meas tran out_y_end find v(OUT) at=$&end_late
echo "out_z_start = $&out_z_start"
echo "out_z_end = $&out_z_end"
echo "out_y_start = $&out_y_start"
echo "out_y_end = $&out_y_end"
.endc
.end
