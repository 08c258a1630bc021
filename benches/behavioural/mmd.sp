* Behavioural divider chain
* A five-bit counter runs 0 to 7, then loads 24 - p, so p is read eight input
* cycles into the period that it sets, as in the Vaucher chain, and counts on
* to 31. The output's rising edge is the input's own analog edge, opened by a
* gate that the counter sets half a cycle early, so it carries no time-step
* error. The tables index the counter bits first, least significant first.
.subckt mmd_beh vdd vss in p0 p1 p2 p3 fb
aadc [in p0 p1 p2 p3] [din dp0 dp1 dp2 dp3] mmd_beh_in
.model mmd_beh_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
alow low mmd_beh_low
.model mmd_beh_low d_pulldown

* next count
anext0 [c0 c1 c2 c3 c4 dp0 dp1 dp2 dp3] next0 mmd_beh_next0
.model mmd_beh_next0 d_lut(table_values="10101010101010101010101010101010101010111010101010101010101010101010101010101010101010101010101010101011101010101010101010101010101010101010101010101010101010101010101110101010101010101010101010101010101010101010101010101010101010111010101010101010101010101010101010101010101010101010101010101011101010101010101010101010101010101010101010101010101010101010101110101010101010101010101010101010101010101010101010101010101010111010101010101010101010101010101010101010101010101010101010101011101010101010101010101010")
anext1 [c0 c1 c2 c3 c4 dp0 dp1 dp2 dp3] next1 mmd_beh_next1
.model mmd_beh_next1 d_lut(table_values="01100110011001100110011001100110011001110110011001100110011001100110011101100110011001100110011001100110011001100110011001100110011001100110011001100110011001100110011101100110011001100110011001100111011001100110011001100110011001100110011001100110011001100110011001100110011001100110011001100111011001100110011001100110011001110110011001100110011001100110011001100110011001100110011001100110011001100110011001100110011001110110011001100110011001100110011101100110011001100110011001100110011001100110011001100110")
anext2 [c0 c1 c2 c3 c4 dp0 dp1 dp2 dp3] next2 mmd_beh_next2
.model mmd_beh_next2 d_lut(table_values="00011110000111100001111000011110000111110001111000011110000111100001111100011110000111100001111000011111000111100001111000011110000111110001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011111000111100001111000011110000111110001111000011110000111100001111100011110000111100001111000011111000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011110")
anext3 [c0 c1 c2 c3 c4 dp0 dp1 dp2 dp3] next3 mmd_beh_next3
.model mmd_beh_next3 d_lut(table_values="00000001111111100000000111111110000000001111111000000001111111100000000011111110000000011111111000000000111111100000000111111110000000001111111000000001111111100000000011111110000000011111111000000000111111100000000111111110000000001111111000000001111111100000000011111110000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110")
anext4 [c0 c1 c2 c3 c4 dp0 dp1 dp2 dp3] next4 mmd_beh_next4
.model mmd_beh_next4 d_lut(table_values="00000001000000011111111111111110000000010000000111111111111111100000000100000001111111111111111000000001000000011111111111111110000000010000000111111111111111100000000100000001111111111111111000000001000000011111111111111110000000010000000111111111111111100000000100000001111111111111111000000000000000011111111111111110000000000000000111111111111111100000000000000001111111111111111000000000000000011111111111111110000000000000000111111111111111100000000000000001111111111111111000000000000000011111111111111110")

* counter
ac0 next0 din low low c0 c0b mmd_beh_ff
ac1 next1 din low low c1 c1b mmd_beh_ff
ac2 next2 din low low c2 c2b mmd_beh_ff
ac3 next3 din low low c3 c3b mmd_beh_ff
ac4 next4 din low low c4 c4b mmd_beh_ff
.model mmd_beh_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* hold high for counts 0 to 7, open on the falling edge before the count wraps
ahold [c3 c4] dhold mmd_beh_nor
.model mmd_beh_nor d_nor(rise_delay=1p fall_delay=1p)
alast [c0 c1 c2 c3 c4] last mmd_beh_and
.model mmd_beh_and d_and(rise_delay=1p fall_delay=1p)
aopen last ~din low low dopen dopenb mmd_beh_ff

* output
adac [dopen dhold] [open hold] mmd_beh_out
.model mmd_beh_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
Bfb fb vss V = v(vdd,vss)*min(1, v(open)*(0.5 + 0.5*tanh(20*(v(in,vss)/v(vdd,vss) - 0.5))) + v(hold))
.ends mmd_beh
