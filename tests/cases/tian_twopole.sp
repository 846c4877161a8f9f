* two-pole loop with a known return ratio, broken by Tian's probe between x and y
* T = g1*Ra/(1+s Ra Ca) * g2*(Rx||Ry)/(1+s (Rx||Ry) Cx), inverting, so negative feedback
ga a 0 y 0 1m
ra a 0 1meg
ca a 0 1.5915n
gb 0 x a 0 1m
rx x 0 20k
cx x 0 15.915p
ry y 0 20k
vprobe y x dc 0 ac 1
iprobe 0 x dc 0 ac 0
.control
set num_threads=1
ac dec 40 1 1g
wrdata case.v.txt v(x) v(y)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
wrdata case.i.txt i(vprobe)
.endc
.end
