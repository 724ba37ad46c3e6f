* model characterisation: delay of a kit gate chain at 0.9 to 1.1 VDD

* A chain of four fan-out-of-four inverters on each supply, driven by a 100 ps step at
* 0.5 ns that rises and falls at 1.5 ns; the access stages scale as its delay does.
.param vs0={0.9*vdd} vs1={0.95*vdd} vs2={vdd} vs3={1.05*vdd} vs4={1.1*vdd}

* supply 0
vs0 s0 0 {vs0}
vin0 in0 0 PWL(0 0 0.45n 0 0.55n {vs0} 1.45n {vs0} 1.55n 0)
xd0 in0 0 0 s0 s0 a00 sky130_fd_sc_hd__inv_2
xc00 a00 0 0 s0 s0 a01 sky130_fd_sc_hd__inv_2
xf000 a01 0 0 s0 s0 f000 sky130_fd_sc_hd__inv_2
xf001 a01 0 0 s0 s0 f001 sky130_fd_sc_hd__inv_2
xf002 a01 0 0 s0 s0 f002 sky130_fd_sc_hd__inv_2
xc01 a01 0 0 s0 s0 a02 sky130_fd_sc_hd__inv_2
xf010 a02 0 0 s0 s0 f010 sky130_fd_sc_hd__inv_2
xf011 a02 0 0 s0 s0 f011 sky130_fd_sc_hd__inv_2
xf012 a02 0 0 s0 s0 f012 sky130_fd_sc_hd__inv_2
xc02 a02 0 0 s0 s0 a03 sky130_fd_sc_hd__inv_2
xf020 a03 0 0 s0 s0 f020 sky130_fd_sc_hd__inv_2
xf021 a03 0 0 s0 s0 f021 sky130_fd_sc_hd__inv_2
xf022 a03 0 0 s0 s0 f022 sky130_fd_sc_hd__inv_2
xc03 a03 0 0 s0 s0 a04 sky130_fd_sc_hd__inv_2
xf030 a04 0 0 s0 s0 f030 sky130_fd_sc_hd__inv_2
xf031 a04 0 0 s0 s0 f031 sky130_fd_sc_hd__inv_2
xf032 a04 0 0 s0 s0 f032 sky130_fd_sc_hd__inv_2

* supply 1
vs1 s1 0 {vs1}
vin1 in1 0 PWL(0 0 0.45n 0 0.55n {vs1} 1.45n {vs1} 1.55n 0)
xd1 in1 0 0 s1 s1 a10 sky130_fd_sc_hd__inv_2
xc10 a10 0 0 s1 s1 a11 sky130_fd_sc_hd__inv_2
xf100 a11 0 0 s1 s1 f100 sky130_fd_sc_hd__inv_2
xf101 a11 0 0 s1 s1 f101 sky130_fd_sc_hd__inv_2
xf102 a11 0 0 s1 s1 f102 sky130_fd_sc_hd__inv_2
xc11 a11 0 0 s1 s1 a12 sky130_fd_sc_hd__inv_2
xf110 a12 0 0 s1 s1 f110 sky130_fd_sc_hd__inv_2
xf111 a12 0 0 s1 s1 f111 sky130_fd_sc_hd__inv_2
xf112 a12 0 0 s1 s1 f112 sky130_fd_sc_hd__inv_2
xc12 a12 0 0 s1 s1 a13 sky130_fd_sc_hd__inv_2
xf120 a13 0 0 s1 s1 f120 sky130_fd_sc_hd__inv_2
xf121 a13 0 0 s1 s1 f121 sky130_fd_sc_hd__inv_2
xf122 a13 0 0 s1 s1 f122 sky130_fd_sc_hd__inv_2
xc13 a13 0 0 s1 s1 a14 sky130_fd_sc_hd__inv_2
xf130 a14 0 0 s1 s1 f130 sky130_fd_sc_hd__inv_2
xf131 a14 0 0 s1 s1 f131 sky130_fd_sc_hd__inv_2
xf132 a14 0 0 s1 s1 f132 sky130_fd_sc_hd__inv_2

* supply 2
vs2 s2 0 {vs2}
vin2 in2 0 PWL(0 0 0.45n 0 0.55n {vs2} 1.45n {vs2} 1.55n 0)
xd2 in2 0 0 s2 s2 a20 sky130_fd_sc_hd__inv_2
xc20 a20 0 0 s2 s2 a21 sky130_fd_sc_hd__inv_2
xf200 a21 0 0 s2 s2 f200 sky130_fd_sc_hd__inv_2
xf201 a21 0 0 s2 s2 f201 sky130_fd_sc_hd__inv_2
xf202 a21 0 0 s2 s2 f202 sky130_fd_sc_hd__inv_2
xc21 a21 0 0 s2 s2 a22 sky130_fd_sc_hd__inv_2
xf210 a22 0 0 s2 s2 f210 sky130_fd_sc_hd__inv_2
xf211 a22 0 0 s2 s2 f211 sky130_fd_sc_hd__inv_2
xf212 a22 0 0 s2 s2 f212 sky130_fd_sc_hd__inv_2
xc22 a22 0 0 s2 s2 a23 sky130_fd_sc_hd__inv_2
xf220 a23 0 0 s2 s2 f220 sky130_fd_sc_hd__inv_2
xf221 a23 0 0 s2 s2 f221 sky130_fd_sc_hd__inv_2
xf222 a23 0 0 s2 s2 f222 sky130_fd_sc_hd__inv_2
xc23 a23 0 0 s2 s2 a24 sky130_fd_sc_hd__inv_2
xf230 a24 0 0 s2 s2 f230 sky130_fd_sc_hd__inv_2
xf231 a24 0 0 s2 s2 f231 sky130_fd_sc_hd__inv_2
xf232 a24 0 0 s2 s2 f232 sky130_fd_sc_hd__inv_2

* supply 3
vs3 s3 0 {vs3}
vin3 in3 0 PWL(0 0 0.45n 0 0.55n {vs3} 1.45n {vs3} 1.55n 0)
xd3 in3 0 0 s3 s3 a30 sky130_fd_sc_hd__inv_2
xc30 a30 0 0 s3 s3 a31 sky130_fd_sc_hd__inv_2
xf300 a31 0 0 s3 s3 f300 sky130_fd_sc_hd__inv_2
xf301 a31 0 0 s3 s3 f301 sky130_fd_sc_hd__inv_2
xf302 a31 0 0 s3 s3 f302 sky130_fd_sc_hd__inv_2
xc31 a31 0 0 s3 s3 a32 sky130_fd_sc_hd__inv_2
xf310 a32 0 0 s3 s3 f310 sky130_fd_sc_hd__inv_2
xf311 a32 0 0 s3 s3 f311 sky130_fd_sc_hd__inv_2
xf312 a32 0 0 s3 s3 f312 sky130_fd_sc_hd__inv_2
xc32 a32 0 0 s3 s3 a33 sky130_fd_sc_hd__inv_2
xf320 a33 0 0 s3 s3 f320 sky130_fd_sc_hd__inv_2
xf321 a33 0 0 s3 s3 f321 sky130_fd_sc_hd__inv_2
xf322 a33 0 0 s3 s3 f322 sky130_fd_sc_hd__inv_2
xc33 a33 0 0 s3 s3 a34 sky130_fd_sc_hd__inv_2
xf330 a34 0 0 s3 s3 f330 sky130_fd_sc_hd__inv_2
xf331 a34 0 0 s3 s3 f331 sky130_fd_sc_hd__inv_2
xf332 a34 0 0 s3 s3 f332 sky130_fd_sc_hd__inv_2

* supply 4
vs4 s4 0 {vs4}
vin4 in4 0 PWL(0 0 0.45n 0 0.55n {vs4} 1.45n {vs4} 1.55n 0)
xd4 in4 0 0 s4 s4 a40 sky130_fd_sc_hd__inv_2
xc40 a40 0 0 s4 s4 a41 sky130_fd_sc_hd__inv_2
xf400 a41 0 0 s4 s4 f400 sky130_fd_sc_hd__inv_2
xf401 a41 0 0 s4 s4 f401 sky130_fd_sc_hd__inv_2
xf402 a41 0 0 s4 s4 f402 sky130_fd_sc_hd__inv_2
xc41 a41 0 0 s4 s4 a42 sky130_fd_sc_hd__inv_2
xf410 a42 0 0 s4 s4 f410 sky130_fd_sc_hd__inv_2
xf411 a42 0 0 s4 s4 f411 sky130_fd_sc_hd__inv_2
xf412 a42 0 0 s4 s4 f412 sky130_fd_sc_hd__inv_2
xc42 a42 0 0 s4 s4 a43 sky130_fd_sc_hd__inv_2
xf420 a43 0 0 s4 s4 f420 sky130_fd_sc_hd__inv_2
xf421 a43 0 0 s4 s4 f421 sky130_fd_sc_hd__inv_2
xf422 a43 0 0 s4 s4 f422 sky130_fd_sc_hd__inv_2
xc43 a43 0 0 s4 s4 a44 sky130_fd_sc_hd__inv_2
xf430 a44 0 0 s4 s4 f430 sky130_fd_sc_hd__inv_2
xf431 a44 0 0 s4 s4 f431 sky130_fd_sc_hd__inv_2
xf432 a44 0 0 s4 s4 f432 sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(a00) v(a04) v(s0) v(a10) v(a14) v(s1) v(a20) v(a24) v(s2) v(a30) v(a34) v(s3) v(a40) v(a44) v(s4)
tran 2p 2.5n
let h0 = v(s0)[0]/2
meas tran tr0a when v(a00)=$&h0 fall=1
meas tran tr0b when v(a04)=$&h0 fall=1
meas tran tf0a when v(a00)=$&h0 rise=1
meas tran tf0b when v(a04)=$&h0 rise=1
let d_s0_ns = 1e9 * (tr0b - tr0a + tf0b - tf0a) / 2
let v_s0_v = v(s0)[0]
echo "v_s0_v = $&v_s0_v"
echo "d_s0_ns = $&d_s0_ns"
let h1 = v(s1)[0]/2
meas tran tr1a when v(a10)=$&h1 fall=1
meas tran tr1b when v(a14)=$&h1 fall=1
meas tran tf1a when v(a10)=$&h1 rise=1
meas tran tf1b when v(a14)=$&h1 rise=1
let d_s1_ns = 1e9 * (tr1b - tr1a + tf1b - tf1a) / 2
let v_s1_v = v(s1)[0]
echo "v_s1_v = $&v_s1_v"
echo "d_s1_ns = $&d_s1_ns"
let h2 = v(s2)[0]/2
meas tran tr2a when v(a20)=$&h2 fall=1
meas tran tr2b when v(a24)=$&h2 fall=1
meas tran tf2a when v(a20)=$&h2 rise=1
meas tran tf2b when v(a24)=$&h2 rise=1
let d_s2_ns = 1e9 * (tr2b - tr2a + tf2b - tf2a) / 2
let v_s2_v = v(s2)[0]
echo "v_s2_v = $&v_s2_v"
echo "d_s2_ns = $&d_s2_ns"
let h3 = v(s3)[0]/2
meas tran tr3a when v(a30)=$&h3 fall=1
meas tran tr3b when v(a34)=$&h3 fall=1
meas tran tf3a when v(a30)=$&h3 rise=1
meas tran tf3b when v(a34)=$&h3 rise=1
let d_s3_ns = 1e9 * (tr3b - tr3a + tf3b - tf3a) / 2
let v_s3_v = v(s3)[0]
echo "v_s3_v = $&v_s3_v"
echo "d_s3_ns = $&d_s3_ns"
let h4 = v(s4)[0]/2
meas tran tr4a when v(a40)=$&h4 fall=1
meas tran tr4b when v(a44)=$&h4 fall=1
meas tran tf4a when v(a40)=$&h4 rise=1
meas tran tf4b when v(a44)=$&h4 rise=1
let d_s4_ns = 1e9 * (tr4b - tr4a + tf4b - tf4a) / 2
let v_s4_v = v(s4)[0]
echo "v_s4_v = $&v_s4_v"
echo "d_s4_ns = $&d_s4_ns"
.endc
.end
