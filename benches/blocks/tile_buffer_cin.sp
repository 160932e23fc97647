Tile output buffer input capacitance on the ring nodes
.include corner.spice
.include circuits/tile_buffer.spice

.param cm=1.25

* Supply the buffer and sink the bias
vdd vdd 0 {vdd}
ibias ib 0 10u
ven out_en 0 {vdd}

* Drive ip and in in antiphase about the ring common mode
vip ip 0 dc {cm} ac 0.5
vin in 0 dc {cm} ac 0.5 180
vqp qp 0 {cm}
vqn qn 0 {cm}

xdut ip in qp qn out_en ib clk_i clk_q vdd 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f

.control
ac lin 1 720e6 720e6
let cin_ff = -imag(i(vip))/(2*pi*720e6*0.5)*1e15
let rin_kohm = -0.5/real(i(vip))/1e3
echo "input_cap_ff = $&cin_ff"
echo "input_parallel_res_kohm = $&rin_kohm"
.endc
.end
