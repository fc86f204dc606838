toy loop with a known loop gain, probed as the reference loop bench probes its break
* a transconductance of 1 ms drives y, which feeds x through the probe; the loop gain is
* gm times ry in parallel with rx and cx: 750 at dc, one pole at 212 hz
gm y 0 x 0 1m
ry y 0 1meg
rx x 0 3meg
cx x 0 1n
vprobe y x dc 0 ac 0
iprobe 0 x dc 0 ac 0

.control
set num_threads=1
op
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 10 1 1meg
let probe_out = v(y)
let probe_in = v(x)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 10 1 1meg
let probe_current = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata loop.txt ac1.probe_out ac1.probe_in probe_current
.endc
.end
