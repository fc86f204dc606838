toy fold inside a main loop, probed as the fold loop bench probes its breaks
* the fold is the toy loop of loop_toy.sp: 1 ms into 1 Mohm and 3 Mohm parallel 1 nF, 750 at dc
* x drives g through the main loop, and g returns 1 ua/V into x, so the fold with g held at ac
* ground is the toy loop, and with the main loop closed it is not
gm y 0 x 0 1m
ry y 0 1meg
rx x 0 3meg
cx x 0 1n
vfold1 y x dc 0 ac 0
ifold1 0 x dc 0 ac 0
gg go 0 x 0 1m
rgo go 0 1meg
vmain go g dc 0 ac 0
imain 0 g dc 0 ac 0
rg g 0 1meg
gback x 0 g 0 1u

.control
set num_threads=1
op
alter @vfold1[acmag]=1
ac dec 10 1 1meg
let probe_out = v(y)
let probe_in = v(x)
let gate_out = v(g)
alter @vfold1[acmag]=0
alter @ifold1[acmag]=1
ac dec 10 1 1meg
let probe_current = i(vfold1)
let gate_current = v(g)
alter @ifold1[acmag]=0
alter @vmain[acmag]=1
ac dec 10 1 1meg
let main_gate = v(g)
let fold1_out = v(y)
let fold1_in = v(x)
let fold1_current = i(vfold1)
set wr_singlescale
set wr_vecnames
wrdata fold1.txt ac1.probe_out ac1.probe_in ac2.probe_current ac1.gate_out ac2.gate_current ac3.main_gate ac3.fold1_out ac3.fold1_in ac3.fold1_current
.endc
.end
