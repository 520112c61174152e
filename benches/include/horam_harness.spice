* Horam macro under its controller
* The deck defines vdd, the supplies vdd (macro) and logic (kit cells, host),
* the model horam_cosim with the host image of its mode, and includes the
* macro's top itself.

.include $ROOT/benches/include/horam_host.spice

* bench clock through its source impedance and a kit driver
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xbclk clk clkin logic vss sg13g2_buf_8

* reset held low over the first rising edge
vrst rst_n 0 pwl(0 0 12n 0 12.1n {vdd})

* controller
xhost clk rst_n pd cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ done err0 err1 err2 err3 err4 err5 err6 err7 logic vss horam_host

* macro
xmacro vdd vss pd clk cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 horam

* Q wires to the controller
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cq4 q4 vss 10f
cq5 q5 vss 10f
cq6 q6 vss 10f
cq7 q7 vss 10f
cq8 q8 vss 10f
cq9 q9 vss 10f
cq10 q10 vss 10f
cq11 q11 vss 10f
cq12 q12 vss 10f
cq13 q13 vss 10f
cq14 q14 vss 10f
cq15 q15 vss 10f
