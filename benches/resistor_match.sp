lifra_resistor ratio error of two instances

* -----------------------------------------------------------------------------
* resistor_match.sp    mismatch of two lifra_resistor instances
* -----------------------------------------------------------------------------

.param vtest=0.5

VSS   SUB   0     0
VA    A     0     {vtest}
VB    B     0     {vtest}
XRA   A     0     SUB  lifra_resistor
XRB   B     0     SUB  lifra_resistor

.control
set num_threads=1
op
let resistor_kohm = abs(v(A) / i(VA)) / 1k
let resistor_ratio_error_pct = 100 * (i(VB) / i(VA) - 1)
echo "resistor_kohm = $&resistor_kohm"
echo "resistor_ratio_error_pct = $&resistor_ratio_error_pct"
.endc
.end
