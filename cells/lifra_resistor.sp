* -----------------------------------------------------------------------------
* lifra_resistor.sp    500 kOhm res_high_po string for Rin and Rp
* -----------------------------------------------------------------------------

.subckt lifra_resistor A B SUB

* -----------------------------------------------------------------------------
* String
* -----------------------------------------------------------------------------
* Eight equal segments of 1.41 x 270.2 um give 500 kOhm at typical and 3050 um2
* a string, which holds two instances to 0.06 % at 2.06 %/sqrt(W*L) per segment.
XR1   A    N1   SUB  sky130_fd_pr__res_high_po  w=1.41 l=270.2
XR2   N1   N2   SUB  sky130_fd_pr__res_high_po  w=1.41 l=270.2
XR3   N2   N3   SUB  sky130_fd_pr__res_high_po  w=1.41 l=270.2
XR4   N3   N4   SUB  sky130_fd_pr__res_high_po  w=1.41 l=270.2
XR5   N4   N5   SUB  sky130_fd_pr__res_high_po  w=1.41 l=270.2
XR6   N5   N6   SUB  sky130_fd_pr__res_high_po  w=1.41 l=270.2
XR7   N6   N7   SUB  sky130_fd_pr__res_high_po  w=1.41 l=270.2
XR8   N7   B    SUB  sky130_fd_pr__res_high_po  w=1.41 l=270.2

* wire loads
CW1   N1   SUB  2f
CW2   N2   SUB  2f
CW3   N3   SUB  2f
CW4   N4   SUB  2f
CW5   N5   SUB  2f
CW6   N6   SUB  2f
CW7   N7   SUB  2f

.ends lifra_resistor
