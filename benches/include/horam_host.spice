* Horam controller host

* Kit buffers between the controller and the macro pins
.include sg13g2_stdcell.spice

* The deck defines the controller model, one image for each host mode:
*   .model horam_cosim d_cosim simulation="ivlng" delay=10p
*   + sim_args=["$ROOT/build/cosim/pattern.vvp"]
* Its vectors are in = [CLK RST_N Q0..Q15] and
* out = [PD_N CS WE A0..A3 D0..D15 DONE ERR0..ERR7], first node first.

.subckt horam_host CLK RST_N PD CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ DONE ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7 VDD VSS

* Sample clock, reset and read data
aclock [CLK RST_N] [clk_s rst_s] horam_host_clock
.model horam_host_clock adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=10p fall_delay=10p

xq0 q_b0 Q0 VDD VSS sg13g2_buf_1
xq1 q_b1 Q1 VDD VSS sg13g2_buf_1
xq2 q_b2 Q2 VDD VSS sg13g2_buf_1
xq3 q_b3 Q3 VDD VSS sg13g2_buf_1
xq4 q_b4 Q4 VDD VSS sg13g2_buf_1
xq5 q_b5 Q5 VDD VSS sg13g2_buf_1
xq6 q_b6 Q6 VDD VSS sg13g2_buf_1
xq7 q_b7 Q7 VDD VSS sg13g2_buf_1
xq8 q_b8 Q8 VDD VSS sg13g2_buf_1
xq9 q_b9 Q9 VDD VSS sg13g2_buf_1
xq10 q_b10 Q10 VDD VSS sg13g2_buf_1
xq11 q_b11 Q11 VDD VSS sg13g2_buf_1
xq12 q_b12 Q12 VDD VSS sg13g2_buf_1
xq13 q_b13 Q13 VDD VSS sg13g2_buf_1
xq14 q_b14 Q14 VDD VSS sg13g2_buf_1
xq15 q_b15 Q15 VDD VSS sg13g2_buf_1

* A read bit still between 30% and 70% of the supply at the capture edge
* reaches the controller as unknown and counts as an error.
aread [q_b0 q_b1 q_b2 q_b3 q_b4 q_b5 q_b6 q_b7
+ q_b8 q_b9 q_b10 q_b11 q_b12 q_b13 q_b14 q_b15]
+ [q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7
+ q_s8 q_s9 q_s10 q_s11 q_s12 q_s13 q_s14 q_s15] horam_host_read
.model horam_host_read adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=10p fall_delay=10p

* Controller and sequencer
ahost [clk_s rst_s q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7
+ q_s8 q_s9 q_s10 q_s11 q_s12 q_s13 q_s14 q_s15]
+ [pd_n_s cs_s we_s a_s0 a_s1 a_s2 a_s3
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7
+ d_s8 d_s9 d_s10 d_s11 d_s12 d_s13 d_s14 d_s15
+ done_s err_s0 err_s1 err_s2 err_s3 err_s4 err_s5 err_s6 err_s7] horam_cosim

* Drive the macro pins through kit cells
adrive [pd_n_s cs_s we_s a_s0 a_s1 a_s2 a_s3
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7
+ d_s8 d_s9 d_s10 d_s11 d_s12 d_s13 d_s14 d_s15]
+ [pd_n_b cs_b we_b a_b0 a_b1 a_b2 a_b3
+ d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7
+ d_b8 d_b9 d_b10 d_b11 d_b12 d_b13 d_b14 d_b15] horam_host_drive
.model horam_host_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=50p t_fall=50p

* PD carries the header gate and 32 clamps, about 0.55 pF
* PD comes inverted from the controller, so PD is high at time 0
xpd PD pd_n_b VDD VSS sg13g2_inv_4
xcs CS cs_b VDD VSS sg13g2_buf_2
xwe WE we_b VDD VSS sg13g2_buf_2
xa0 A0 a_b0 VDD VSS sg13g2_buf_2
xa1 A1 a_b1 VDD VSS sg13g2_buf_2
xa2 A2 a_b2 VDD VSS sg13g2_buf_2
xa3 A3 a_b3 VDD VSS sg13g2_buf_2
xd0 D0 d_b0 VDD VSS sg13g2_buf_2
xd1 D1 d_b1 VDD VSS sg13g2_buf_2
xd2 D2 d_b2 VDD VSS sg13g2_buf_2
xd3 D3 d_b3 VDD VSS sg13g2_buf_2
xd4 D4 d_b4 VDD VSS sg13g2_buf_2
xd5 D5 d_b5 VDD VSS sg13g2_buf_2
xd6 D6 d_b6 VDD VSS sg13g2_buf_2
xd7 D7 d_b7 VDD VSS sg13g2_buf_2
xd8 D8 d_b8 VDD VSS sg13g2_buf_2
xd9 D9 d_b9 VDD VSS sg13g2_buf_2
xd10 D10 d_b10 VDD VSS sg13g2_buf_2
xd11 D11 d_b11 VDD VSS sg13g2_buf_2
xd12 D12 d_b12 VDD VSS sg13g2_buf_2
xd13 D13 d_b13 VDD VSS sg13g2_buf_2
xd14 D14 d_b14 VDD VSS sg13g2_buf_2
xd15 D15 d_b15 VDD VSS sg13g2_buf_2

* Report to the deck
areport [done_s err_s0 err_s1 err_s2 err_s3 err_s4 err_s5 err_s6 err_s7]
+ [DONE ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7] horam_host_drive

.ends horam_host
