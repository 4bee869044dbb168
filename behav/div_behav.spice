* behavioural divider, same ports as xschem/div.sch
* divide ratio from n[4:0] (read as levels, 2..31); out is high for one clk cycle every n cycles
* tdel = clk rise (vth) to out rise (vdd/2); cin = clock pin load
.subckt div_behav vdd vss clk n0 n1 n2 n3 n4 out tdel=300p trise=40p vth=0.9 cin=10f
cclk clk vss {cin}
ain [clk n0 n1 n2 n3 n4] [dclk dn0 dn1 dn2 dn3 dn4] adc_div
.model adc_div adc_bridge(in_low={vth} in_high={vth} rise_delay=1e-12 fall_delay=1e-12)

* down counter n, n-1 .. 2, 1, then n again; 0 at start also loads n
aterm [q1 q2 q3 q4] term nor_div
ainvt term nterm inv_div
ainv0 q0 nq0 inv_div
ainv1 q1 nq1 inv_div
ainv2 q2 nq2 inv_div
ainv3 q3 nq3 inv_div
ax1 [q1 nq0] dec1 xor_div
az2 [nq0 nq1] z2 and_div
ax2 [q2 z2] dec2 xor_div
az3 [z2 nq2] z3 and_div
ax3 [q3 z3] dec3 xor_div
az4 [z3 nq3] z4 and_div
ax4 [q4 z4] dec4 xor_div
al0 [term dn0] l0 and_div
al1 [term dn1] l1 and_div
al2 [term dn2] l2 and_div
al3 [term dn3] l3 and_div
al4 [term dn4] l4 and_div
ac0 [nterm nq0] c0 and_div
ac1 [nterm dec1] c1 and_div
ac2 [nterm dec2] c2 and_div
ac3 [nterm dec3] c3 and_div
ac4 [nterm dec4] c4 and_div
ao0 [l0 c0] d0 or_div
ao1 [l1 c1] d1 or_div
ao2 [l2 c2] d2 or_div
ao3 [l3 c3] d3 or_div
ao4 [l4 c4] d4 or_div
aq0 d0 dclk NULL NULL q0 nq0x dff_state
aq1 d1 dclk NULL NULL q1 nq1x dff_state
aq2 d2 dclk NULL NULL q2 nq2x dff_state
aq3 d3 dclk NULL NULL q3 nq3x dff_state
aq4 d4 dclk NULL NULL q4 nq4x dff_state
aqo term dclk NULL NULL dout doutb dff_out
.model inv_div d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_div d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_div d_or(rise_delay=1e-12 fall_delay=1e-12)
.model xor_div d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model nor_div d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model dff_state d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dff_out d_dff(clk_delay={tdel-trise/2-2e-12} set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)

aout [dout] [xout] dac_div
.model dac_div dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={trise} t_fall={trise})
bout out vss v={v(vdd,vss)*v(xout)}
rx xout vss 1meg
.ends
