* Behavioural phase-frequency detector
* Each output is armed on the falling input edge and follows the analog input
* edge, so the up and down widths carry no time-step error. Both outputs fall
* on the same reset event.
.subckt pfd_beh vdd vss ref fb en up upb dn dnb
aadc [ref fb en] [dref dfb den] pfd_beh_in
.model pfd_beh_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* arm and hold flip-flops
ahigh high pfd_beh_high
.model pfd_beh_high d_pullup
alow low pfd_beh_low
.model pfd_beh_low d_pulldown
aarm_up high ~dref low reset arm_up arm_upb pfd_beh_ff
aarm_dn high ~dfb low reset arm_dn arm_dnb pfd_beh_ff
ahold_up high dref low reset hold_up hold_upb pfd_beh_ff
ahold_dn high dfb low reset hold_dn hold_dnb pfd_beh_ff
.model pfd_beh_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* reset after 250 ps, or held while disabled
aboth [hold_up hold_dn] both pfd_beh_and
.model pfd_beh_and d_and(rise_delay=250p fall_delay=1p)
areset [both ~den] reset pfd_beh_or
.model pfd_beh_or d_or(rise_delay=1p fall_delay=1p)

* rail-to-rail outputs
adac [arm_up hold_up arm_dn hold_dn] [a_up h_up a_dn h_dn] pfd_beh_out
.model pfd_beh_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
Bup up vss V = v(vdd,vss)*min(1, v(a_up)*(0.5 + 0.5*tanh(20*(v(ref,vss)/v(vdd,vss) - 0.5))) + v(h_up))
Bdn dn vss V = v(vdd,vss)*min(1, v(a_dn)*(0.5 + 0.5*tanh(20*(v(fb,vss)/v(vdd,vss) - 0.5))) + v(h_dn))
Bupb upb vss V = v(vdd,up)
Bdnb dnb vss V = v(vdd,dn)
.ends pfd_beh
