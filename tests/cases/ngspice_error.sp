* deck with an unknown device model
m1 d g 0 0 no_such_model w=1u l=1u
vd d 0 1
vg g 0 1
.control
set num_threads=1
op
wrdata broken.txt i(vd)
.endc
.end
