two-pole loop of known phase margin behind the loop bench's tian probes
* gm1 into r1 c1, inverting gm2 into r2 c2, then rout to the break and rin beyond it
.param gm1=1m r1=100k c1=1n gm2=1m r2=10k c2=10p rout=2k rin=8k
g1 0 n1 r 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 n2 0 n1 0 {gm2}
r2 n2 0 {r2}
c2 n2 0 {c2}
rout n2 l {rout}
rin r 0 {rin}
vprobe r l dc 0 ac 0
iprobe 0 r dc 0 ac 0
.control
alter @vprobe[acmag] = 1
ac dec 40 1 10g
wrdata loop_test_v.txt v(r) v(l)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 10g
wrdata loop_test_i.txt i(vprobe)
.endc
.end
