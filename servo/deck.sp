* servo buffer curve at fs_m20
.include "../header_fs_m20.spice"
.include "../exposed.spice"
vdd vdd 0 1.2
vb vb 0 0.12
vsweep sweep 0 0
vinp inp 0 0
vprobe sweep node_in 0
hservo servo_out 0 vprobe -1e15
xbuffer inp servo_out vb vdd 0 node_in pfga_spike
.control
dc vsweep 0.50 0.60 0.001
let k = 0
let n = length(v(sweep))
while k < n
  let a = v(sweep)[k]
  let b = v(servo_out)[k]
  let c = i(vprobe)[k]
  echo "$&a $&b $&c"
  let k = k + 1
end
.endc
.end
