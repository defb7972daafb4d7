* delay-locked loop
.subckt dll ref_clk start ibias ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 vcp vcn vdd vss
xbuf ref_clk ref_p ref_n ref vdd vss ref_buf
xpfd ref tapn7 start up upb dn dnb vdd vss pfd
xpump up upb dn dnb start vcp vcn ibias vdd vss charge_pump
xcore ref_p ref_n vcp vcn ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 vdd vss dll_core
.ends
