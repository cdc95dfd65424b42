unknown model
vd d 0 0.6
vg g 0 0.6
m1 d g 0 0 nfet_lvt w=1 l=0.5

.control
op
let id_ua = -i(vd) * 1e6
print id_ua
.endc
.end
