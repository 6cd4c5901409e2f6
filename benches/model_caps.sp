unit capacitors of the loop filter for the model
************************************************************************
* model_caps.sp  unit capacitors of the loop filter for the model
************************************************************************
* Four cap_mim_m3_1 probes, driven at 1 MHz, each read as its current over
* 2 pi f. The model bench sets their sizes (size1_w, size1_l and so on)
* to the sizes that kv_sc1 and kv_sc2 use in the netlist it simulates,
* repeating one where there are fewer than four.
Vu1    u1     0      dc 0 ac 1
XCu1   u1     0      sky130_fd_pr__cap_mim_m3_1  w={size1_w} l={size1_l}
Vu2    u2     0      dc 0 ac 1
XCu2   u2     0      sky130_fd_pr__cap_mim_m3_1  w={size2_w} l={size2_l}
Vu3    u3     0      dc 0 ac 1
XCu3   u3     0      sky130_fd_pr__cap_mim_m3_1  w={size3_w} l={size3_l}
Vu4    u4     0      dc 0 ac 1
XCu4   u4     0      sky130_fd_pr__cap_mim_m3_1  w={size4_w} l={size4_l}

.control
ac lin 1 1meg 1meg
let size1_f = abs(i(vu1))/(2*pi*1e6)
let size2_f = abs(i(vu2))/(2*pi*1e6)
let size3_f = abs(i(vu3))/(2*pi*1e6)
let size4_f = abs(i(vu4))/(2*pi*1e6)
echo "size1_f = $&size1_f"
echo "size2_f = $&size2_f"
echo "size3_f = $&size3_f"
echo "size4_f = $&size4_f"
.endc
.end
